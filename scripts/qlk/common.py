import fcntl
import heapq
import os
import tempfile
import time
import threading
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7"
MODELS = {p: PDK / "models" / "ngspice" / f"7nm_{p.upper()}.pm" for p in ("tt", "ss", "ff")}
OSDI = PDK / "models" / "osdi" / "bsimcmg.osdi"

# the fourteen leaf cells, in the order the loop deck wires them
LEAF_CELLS = ["ref_ppf", "ref_buf", "qspd", "ota", "loop_filter", "ring_core",
              "capbank_coarse", "capbank_fine", "div2_tspc", "div78_tspc", "div2_iq",
              "cmp_sa", "bias_cgm", "out_buf"]
PARENTS = ["vco", "pll_analog"]


class SimError(RuntimeError):
    """A run that cannot give its figures: the bench exits non-zero and prints none."""


# simulator processes of one bench at once, each on one thread (CI's cores are shared); unless
# fixed, a bench takes up to MORE_RUNS, as many as the machine has cores, while the load average
# shows idle ones (a planted fault's rerun of one bench, or the last benches of a run); the
# machine's cores (Cores) bound every bench's simulators together
PARALLEL_RUNS = max(1, int(os.environ.get("QUADLOCK_PARALLEL_RUNS", "3")))
FIXED_RUNS = "QUADLOCK_PARALLEL_RUNS" in os.environ
MORE_RUNS = max(6, os.cpu_count() or 1)


def idle_cores():
    """Cores the machine leaves idle (cores less the one-minute load average), 0 if unknown."""
    try:
        return max(0, int((os.cpu_count() or 1) - os.getloadavg()[0]))
    except OSError:
        return 0


class Slots:
    """n slots for simulator processes, more (up to most) while cores are idle; a waiter of a
    lower priority number goes first, and waiters of one priority go in the order they asked."""

    def __init__(self, n, most=None):
        self.n = n
        self.most = max(n, most or n)
        self.used = 0
        self.waiting = []
        self.turn = 0
        self.cond = threading.Condition()

    @property
    def free(self):
        """Slots free below n."""
        return max(0, self.n - self.used)

    def room(self):
        if self.used < self.n:
            return True
        return self.used < self.most and idle_cores() > 0

    def acquire(self, priority):
        with self.cond:
            self.turn += 1
            me = (priority, self.turn)
            heapq.heappush(self.waiting, me)
            # idle cores show only in the load average: look again now and then
            while not self.room() or self.waiting[0] != me:
                self.cond.wait(timeout=None if self.most == self.n else 2.0)
            heapq.heappop(self.waiting)
            self.used += 1
            self.cond.notify_all()

    def release(self):
        with self.cond:
            self.used -= 1
            self.cond.notify_all()


_slots = Slots(PARALLEL_RUNS, None if FIXED_RUNS else MORE_RUNS)
_here = threading.local()
URGENT, NORMAL = 0, 1


def set_parallel_runs(n):
    """At most n simulator processes at once from here on (a process beside a bench's own runs,
    e.g. the loop's model, passes 1)."""
    global PARALLEL_RUNS, _slots
    PARALLEL_RUNS = max(1, int(n))
    _slots = Slots(PARALLEL_RUNS)   # fixed: no more on idle cores


def priority():
    """This thread's priority for slots (URGENT or NORMAL)."""
    return getattr(_here, "priority", NORMAL)


class urgent:
    """Runs started inside (and in the threads side_by_side starts from here) take the next
    free slot before any NORMAL waiter: the runs that a long run waits on."""

    def __enter__(self):
        self.before = priority()
        _here.priority = URGENT
        return self

    def __exit__(self, *exc):
        _here.priority = self.before
        return False


class Cores:
    """The machine's cores as lock files, one a core, shared by every bench process at once: a
    simulator runs only while it holds one, so the benches that signoff runs side by side never
    start more simulators than there are cores.  An URGENT waiter (the loop's long runs) leaves a
    marker file that NORMAL waiters give way to.  A lock dies with its process."""

    def __init__(self, n=None, folder=None):
        self.n = max(1, int(n or os.environ.get("QUADLOCK_CORES") or os.cpu_count() or 1))
        self.folder = Path(folder or os.environ.get("QUADLOCK_CORE_DIR")
                           or Path(tempfile.gettempdir()) / f"quadlock-cores-{os.getuid()}")

    def _open(self, name):
        self.folder.mkdir(parents=True, exist_ok=True)
        return os.open(self.folder / name, os.O_RDWR | os.O_CREAT, 0o666)

    def _try(self, fd):
        try:
            fcntl.flock(fd, fcntl.LOCK_EX | fcntl.LOCK_NB)
            return True
        except BlockingIOError:
            return False

    def urgent_waiting(self):
        """True while some live URGENT waiter holds its marker."""
        if not self.folder.exists():
            return False
        for path in self.folder.glob("urgent.*"):
            try:
                fd = os.open(path, os.O_RDWR)
            except FileNotFoundError:
                continue
            try:
                if not self._try(fd):
                    return True
                path.unlink(missing_ok=True)   # its waiter is gone
            finally:
                os.close(fd)
        return False

    def acquire(self, level=None):
        """Block until a core is free; return its open, locked file."""
        level = priority() if level is None else level
        marker = None
        if level == URGENT:
            marker = self.folder / f"urgent.{os.getpid()}.{threading.get_ident()}"
            mfd = self._open(marker.name)
            fcntl.flock(mfd, fcntl.LOCK_EX)
        try:
            pause = 0.05
            while True:
                if level == URGENT or not self.urgent_waiting():
                    for k in range(self.n):
                        fd = self._open(f"core.{k}")
                        if self._try(fd):
                            return fd
                        os.close(fd)
                time.sleep(pause)
                pause = min(0.5, pause * 1.5) if level != URGENT else 0.05
        finally:
            if marker is not None:
                marker.unlink(missing_ok=True)
                os.close(mfd)

    def release(self, fd):
        fcntl.flock(fd, fcntl.LOCK_UN)
        os.close(fd)


CORES = Cores()


class slot:
    """Held while one simulator process runs: at most PARALLEL_RUNS of them in the bench's
    process (up to MORE_RUNS while cores are idle), however the runs are nested, and one of the
    machine's cores (Cores) for each."""

    def __enter__(self):
        self.held = _slots
        self.held.acquire(priority())
        try:
            self.core = CORES.acquire()
        except BaseException:
            self.held.release()
            raise
        return self

    def __exit__(self, *exc):
        CORES.release(self.core)
        self.held.release()
        return False


def side_by_side(calls, limit=None):
    """The results of independent calls (functions of no argument), in the calls' order, at most
    `limit` (the slots' most) of them running at once.  Every call runs to its end before the
    first failure in the calls' order is raised, so no simulator is left running behind it."""
    calls = list(calls)
    limit = _slots.most if limit is None else max(1, int(limit))
    if limit == 1 or len(calls) < 2:
        return [c() for c in calls]
    level = priority()

    def inherit(call):
        _here.priority = level
        return call()

    with ThreadPoolExecutor(max_workers=min(limit, len(calls))) as pool:
        futures = [pool.submit(inherit, c) for c in calls]
        failures = [f.exception() for f in futures]
    for e in failures:
        if e is not None:
            raise e
    return [f.result() for f in futures]


def corners():
    """The corners of the locked limits file: name -> dict(process, vdd, temp, params)."""
    data = tomllib.loads((ROOT / "signoff" / "quadlock.limits.toml").read_text())
    return {c["name"]: c for c in data["corner"]}


def dev_env(corner="tt", name="dev", temp=None, cells=None, extra=None):
    """Write header.spice and cells.spice as signoff would, and return an env dict."""
    cs = corners()
    if corner not in cs:
        raise SystemExit(f"unknown corner '{corner}': allowed are {', '.join(cs)}")
    c = cs[corner]
    t = c["temp"] if temp is None else temp
    run = ROOT / "build" / "dev" / f"{name}_{corner}_{t}"
    run.mkdir(parents=True, exist_ok=True)
    hdr = [f"* {corner} temp={t}", f".include {MODELS[c['process']]}", ".option seed=1",
           f".temp {t}", f".param vdd={c['vdd']}"]
    params = dict(c.get("params", {}), **(extra or {}))   # --at style overrides replace, never repeat
    for k, v in params.items():
        hdr.append(f".param {k}={v}")
    (run / "header.spice").write_text("\n".join(hdr) + "\n")
    cells = cells or LEAF_CELLS
    body = ["* cells for a dev run"]
    for cell in cells:
        f = ROOT / "spice" / f"{cell}.sp"
        if f.exists():
            body.append(f.read_text())
    (run / "cells.spice").write_text("\n".join(body) + "\n")
    env = dict(os.environ)
    env.update({"SIGNOFF_HEADER": str(run / "header.spice"), "SIGNOFF_NETLIST": str(run / "cells.spice"),
                "SIGNOFF_DIR": str(run), "SIGNOFF_CORNER": corner, "SIGNOFF_PROCESS": c["process"],
                "SIGNOFF_VDD": str(c["vdd"]), "SIGNOFF_TEMP": str(t), "SIGNOFF_SEED": "1"})
    for k, v in c.get("params", {}).items():
        env[f"SIGNOFF_{k.upper()}"] = str(v)
    return env


class Env:
    """The bench's view of its corner, from the environment signoff (or dev_env) set."""

    def __init__(self, env=None):
        e = env or os.environ
        try:
            self.header = Path(e["SIGNOFF_HEADER"])
            self.netlist = Path(e["SIGNOFF_NETLIST"])
            self.dir = Path(e["SIGNOFF_DIR"])
        except KeyError as k:
            raise SimError(f"missing {k}: run under signoff, or through 'quadlock.py ... --corner'")
        self.corner = e.get("SIGNOFF_CORNER", "tt")
        self.process = e.get("SIGNOFF_PROCESS", "tt")
        self.vdd = float(e.get("SIGNOFF_VDD", "0.7"))
        self.temp = float(e.get("SIGNOFF_TEMP", "25"))
        self.ndiv = int(float(e.get("SIGNOFF_NDIV", "32")))
        self.cwire = float(e.get("SIGNOFF_CWIRE", "0.15e-15"))
        self.seed = e.get("SIGNOFF_SEED", "") or "1"
        self.netlist_text = self.netlist.read_text()   # read it: the figures are this circuit's


def write_spiceinit(folder):
    """The folder's ngspice start-up file, replaced whole: runs in parallel threads share the
    folder, and a file truncated under a starting ngspice left it without the model (seen in the
    jitter budget's two sensitivity runs)."""
    text = f"set num_threads=1\nset ng_nomodcheck\nosdi {OSDI}\n"
    path = Path(folder, ".spiceinit")
    if path.exists() and path.read_text() == text:
        return
    tmp = Path(folder, f".spiceinit.{os.getpid()}.{threading.get_ident()}")
    tmp.write_text(text)
    os.replace(tmp, path)


LEDGER = "simulators.tsv"   # one line a simulator process: program, run, user s, sys s, wall s


def run_process(cmd, cwd=None, name=None, env=None, timeout=None):
    """Run one simulator process and return it as subprocess.run does (stdout, stderr as text).
    Its own CPU time (user and system, from the kernel at its end) and wall time are appended to
    the ledger of its folder (LEDGER), which scripts/cputime.py adds up by bench."""
    t0 = time.time()
    proc = subprocess.Popen(cmd, cwd=cwd, env=env, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    out, err = [], []
    readers = [threading.Thread(target=lambda f=f, b=b: b.append(f.read()), daemon=True)
               for f, b in ((proc.stdout, out), (proc.stderr, err))]
    for r in readers:
        r.start()
    try:
        deadline = None if timeout is None else t0 + timeout
        while True:
            pid, status, usage = os.wait4(proc.pid, os.WNOHANG if deadline else 0)
            if pid:
                break
            if time.time() > deadline:
                proc.kill()
                pid, status, usage = os.wait4(proc.pid, 0)
                raise subprocess.TimeoutExpired(cmd, timeout)
            time.sleep(0.05)
    finally:
        for r in readers:
            r.join()
    proc.returncode = os.waitstatus_to_exitcode(status)
    wall = time.time() - t0
    ledger_line(cwd or ".", Path(cmd[0]).name, name or " ".join(Path(c).name for c in cmd[1:3]),
                usage.ru_utime, usage.ru_stime, wall)
    return subprocess.CompletedProcess(cmd, proc.returncode, "".join(out), "".join(err))


def ledger_line(folder, program, name, user, system, wall):
    line = "\t".join([program, name, f"{user:.3f}", f"{system:.3f}", f"{wall:.3f}"]) + "\n"
    fd = os.open(Path(folder) / LEDGER, os.O_WRONLY | os.O_CREAT | os.O_APPEND, 0o644)
    try:
        os.write(fd, line.encode())
    finally:
        os.close(fd)


_START = time.time()


def ledger_self(folder, name):
    """The bench's own Python process (its analysis, not its simulators) into the ledger."""
    import resource
    u = resource.getrusage(resource.RUSAGE_SELF)
    Path(folder).mkdir(parents=True, exist_ok=True)
    ledger_line(folder, "python3", name, u.ru_utime, u.ru_stime, time.time() - _START)


DONE = re.compile(r"^\s*(Total analysis time|Total elapsed time)", re.M)
FATAL = re.compile(r"(^|\s)(Error|error:|Fatal|fatal|Timestep too small|aborted|doAnalyses|"
                   r"simulation\(s\) aborted|no such vector|could not find)", re.M)


END_MARK = "let qlk_tend = time[length(time)-1]\nprint qlk_tend"


def run_ngspice(deck, folder, name="run", allow=(), tstop=None):
    """Run one ngspice deck (text) in `folder` (one thread); return the log text.

    The run must reach its end: an error line, a time step too small or a missing
    'Total analysis time' raises SimError, whatever ngspice's exit code was.  A deck that runs
    from a .control block instead puts END_MARK after `run` and passes its tstop: the last
    time point must then lie within 0.1 % of tstop.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    (folder / f"{name}.sp").write_text(deck)
    with slot():
        p = run_process(["ngspice", "-b", f"{name}.sp"], cwd=folder, name=name)
    log = p.stdout + "\n" + p.stderr
    (folder / f"{name}.log").write_text(log)
    check_log(log, p.returncode, allow, tstop, f"ngspice run {folder/name}.sp")
    return log


def run_at_steps(make, steps, folder, name, tstop=None):
    """run_ngspice(make(step)) at each of `steps` (largest time steps) in turn while a run stops
    with 'timestep too small'; any other failure, or the last step's, is raised.  Returns the
    log and the step that finished."""
    for k, step in enumerate(steps):
        try:
            return run_ngspice(make(step), folder, name, tstop=tstop), step
        except SimError as e:
            if "timestep too small" not in str(e).lower() or k == len(steps) - 1:
                raise
            print(f"{name}: timestep too small at {step * 1e12:g} ps, run again at {steps[k + 1] * 1e12:g} ps",
                  file=sys.stderr)
    raise SimError(f"{name}: no time step to run at")


def check_log(log, returncode=0, allow=(), tstop=None, where="ngspice run"):
    """Raise SimError unless the log shows a run that reached its end with no error line."""
    bad = [m.group(0) for m in FATAL.finditer(log) if not any(a in log[max(0, m.start()-200):m.end()+200] for a in allow)]
    done = bool(DONE.search(log))
    if tstop is not None:
        m = re.search(r"^qlk_tend\s*=\s*([-+0-9.eE]+)", log, re.M)
        done = bool(m) and abs(float(m.group(1)) - tstop) <= 1e-3 * tstop
    if returncode != 0 or bad or not done:
        tail = "\n".join(log.strip().splitlines()[-15:])
        raise SimError(f"{where} did not finish cleanly (exit {returncode}): {bad[:3]}\n{tail}")


MEAS = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+|failed)", re.M)


def parse_meas(log):
    """name -> float for every 'name = value' line; a failed measure maps to None."""
    out = {}
    for k, v in MEAS.findall(log):
        out[k.lower()] = None if v == "failed" else float(v)
    return out


def need(meas, *names):
    """The named measures, or SimError naming the ones that failed."""
    missing = [n for n in names if meas.get(n.lower()) is None]
    if missing:
        raise SimError(f"measure(s) failed or missing: {', '.join(missing)}")
    return [meas[n.lower()] for n in names]


def deck_head(env, title):
    """Title, header and cells of a bench deck, as signoff would supply them."""
    return f"* {title}\n.include {env.header}\n.include {env.netlist}\n"


def figure(name, value, fmt="{:.6g}"):
    """Print one figure the way signoff reads it."""
    print(f"{name} = {fmt.format(value)}")
    sys.stdout.flush()


def read_table(path, ncols, least=3):
    """Rows of floats from a wrdata file with `ncols` columns (header lines skipped): a numpy
    array; SimError when the file is missing, a row has another width, or fewer than `least` rows."""
    import numpy as np
    p = Path(path)
    if not p.exists():
        raise SimError(f"no data file {p}")
    rows = []
    for line in p.read_text().splitlines():
        w = line.split()
        if not w:
            continue
        try:
            r = [float(v) for v in w]
        except ValueError:
            continue
        if len(r) != ncols:
            raise SimError(f"{p}: a row of {len(r)} columns, expected {ncols}")
        rows.append(r)
    if len(rows) < least:
        raise SimError(f"{p}: {len(rows)} rows")
    return np.array(rows)
