import pytest

from qlk import common, noise

STATE = {"refi": "{vdd}", "refib": "0", "divq": "0", "divqb": "{vdd}", "divi": "{vdd}", "divib": "0",
         "refq": "0", "refqb": "{vdd}"}
QSPD = """.subckt qspd vdd vss refi refib refq refqb divi divib divq divqb vbp vbn vmid outp outn
Ntp  sp vbp   vdd vdd pmos_lvt nfin=4
Npa  na refib sp  vdd pmos_lvt nfin=10
Npa1 outp divq  na vdd pmos_lvt nfin=10
Ntn  sn vtn   tn  vss nmos_lvt nfin=32
Ntn2 tn vtn   vss vss nmos_lvt nfin=32
Nna  ma divi  sn  vss nmos_lvt nfin=8
Nna1 outp refqb ma vss nmos_lvt nfin=2
Ncmt1 cs vbp vdd vdd pmos_lvt nfin=1
Ncm1 cd  cm   cs vdd pmos_lvt nfin=96
Ncl1 cd  cd  cr1 vss nmos_lvt nfin=16
.ends qspd
"""


def test_chopped_devices_are_the_tails_and_the_common_mode_loop_not_the_switches():
    devs = noise.cell_devices(QSPD, "qspd")
    got = noise.chopped_devices(devs, STATE)
    assert sorted(got) == ["ncl1", "ncm1", "ncmt1", "ntn", "ntn2", "ntp"]
    assert not any(n in got for n in ("npa", "npa1", "nna", "nna1"))


def test_chopped_devices_refuse_a_cell_without_its_pmos_tail_or_switches():
    devs = noise.cell_devices(QSPD.replace("Ntp  sp vbp", "Ntp  sp vbx"), "qspd")
    devs = {k: v for k, v in devs.items() if k not in ("ncmt1",)}
    with pytest.raises(common.SimError):
        noise.chopped_devices(devs, STATE)
    only_tails = {k: v for k, v in noise.cell_devices(QSPD, "qspd").items() if k in ("ntp", "ntn")}
    with pytest.raises(common.SimError):
        noise.chopped_devices(only_tails, STATE)
