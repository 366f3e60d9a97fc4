# meiri-quadlock: daily targets (specification, 'Daily use').
#   make loop CORNER=ss N=32   closed loop on transistors with the co-simulated logic
#   make blocks CORNER=ff      ring, divider, detector, comparator, buffer and reference-path benches
#   make rtl                   the logic bench under Icarus and Verilator
#   make flow                  the logic through the stock ORFS asap7 flow, timed at the slow and fast corners
#   make model N=28            the real-number loop around the real logic
#   make standby               sleep, a 25 C drift, wake and relock on the model
#   make budget                the jitter estimate by source
#   make wires2x JOBS=4 POINTS=2  block benches and the loop at tt with the wire loads doubled, margins side by side
#   make cputime               CPU and wall time of every bench run of the last signoff run
#   make test                  the measurement tests, signoff run, its CPU table, then the pending list (the README's test command)

CORNER ?= tt
N ?= 32
PYTHON ?= python3
CORNERS := tt ss ff
NS := 28 32

.PHONY: check-args loop blocks rtl flow unit test model standby budget wires2x datasheet ring cputime

check-args:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "error: CORNER=$(CORNER) is not allowed; CORNER is one of: $(CORNERS)" >&2; exit 2;; esac
	@case " $(NS) " in *" $(N) "*) ;; *) echo "error: N=$(N) is not allowed; N is one of: $(NS)" >&2; exit 2;; esac

loop: check-args
	$(PYTHON) scripts/quadlock.py loop --corner $(CORNER) --ndiv $(N)

ring: check-args
	$(PYTHON) scripts/quadlock.py ring --corner $(CORNER)

blocks: check-args
	$(PYTHON) scripts/quadlock.py ring --corner $(CORNER)
	$(PYTHON) scripts/quadlock.py divider --corner $(CORNER)
	$(PYTHON) scripts/quadlock.py detector --corner $(CORNER)
	$(PYTHON) scripts/quadlock.py comparator --corner $(CORNER)
	$(PYTHON) scripts/quadlock.py buffer --corner $(CORNER) --ndiv $(N)
	$(PYTHON) scripts/quadlock.py refpath --corner $(CORNER)

rtl:
	$(PYTHON) scripts/quadlock.py rtl

flow:
	$(PYTHON) scripts/quadlock.py flow

model: check-args
	$(PYTHON) scripts/quadlock.py model --corner $(CORNER) --ndiv $(N)

standby: check-args
	$(PYTHON) scripts/quadlock.py standby --corner $(CORNER)

budget: check-args
	$(PYTHON) scripts/budget.py --corner $(CORNER) --ndiv $(N)

unit:
	$(PYTHON) -m pytest -q tests

test: unit
	signoff run signoff/quadlock.toml
	@echo "---- CPU and wall time by bench (scripts/cputime.py) ----"
	$(PYTHON) scripts/cputime.py build/signoff/quadlock
	@echo "---- signoff/pending: what is still open ----"
	@cat signoff/pending

cputime:
	$(PYTHON) scripts/cputime.py build/signoff/quadlock

wires2x:
	$(PYTHON) scripts/wires2x.py --jobs $(or $(JOBS),1) --points $(or $(POINTS),1) $(if $(BENCHES),--bench $(BENCHES))

datasheet:
	@echo "error: 'make $@' is not built yet; signoff/pending lists it with its reason" >&2; exit 2
