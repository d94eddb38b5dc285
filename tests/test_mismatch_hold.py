# The kit's mismatch draw across alterparam, reset and a change of temperature
#
# Every macro-level bench finds its shipped trim code at 27 C and 1.2 V, then
# moves to its corner with alterparam and reset. That is only the same part if
# ngspice keeps each device's mismatch draw through the reset, which reloads the
# circuit. This runs two equal kit PMOS devices with the kit's mismatch library
# and a fixed seed, as a sign-off run's header sets them, and reads both
# currents before and after.

import os
import shutil
import subprocess
from pathlib import Path

import pytest

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
OSDI = ["mosvar", "psp103", "psp103_nqs", "r3_cmc"]

DECK = """* mismatch draw across alterparam and reset
.lib {models}/cornerMOSlv.lib mos_tt_mismatch
.option seed=7
.param gate=0.7
V1 d 0 -0.6
V2 g 0 {{-gate}}
XM1 d g 0 0 sg13_lv_pmos w=1u l=0.13u
XM2 d g 0 0 sg13_lv_pmos w=1u l=0.13u
.control
op
echo "first = $&@n.xm1.nsg13_lv_pmos[ids] $&@n.xm2.nsg13_lv_pmos[ids]"
alterparam gate=0.9
reset
alterparam gate=0.7
reset
option temp=85
op
option temp=27
op
echo "after = $&@n.xm1.nsg13_lv_pmos[ids] $&@n.xm2.nsg13_lv_pmos[ids]"
.endc
.end
"""


def read(log, name):
    for line in log.splitlines():
        if line.startswith(name + " = "):
            return [float(word) for word in line.split("=", 1)[1].split()]
    raise AssertionError("%s not in the ngspice log:\n%s" % (name, log))


def test_mismatch_draw_survives_reset(tmp_path):
    # A check that can't run fails: ngspice and the kit are part of the project's tools
    assert shutil.which("ngspice"), "ngspice is missing"
    assert (KIT / "models" / "cornerMOSlv.lib").is_file(), "the kit's MOS library is missing under %s" % KIT
    init = ["set num_threads=1"] + ["osdi %s" % (KIT / "osdi" / ("%s.osdi" % name)) for name in OSDI]
    (tmp_path / ".spiceinit").write_text("\n".join(init) + "\n")
    (tmp_path / "run.sp").write_text(DECK.format(models=KIT / "models"))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env={**os.environ, "HOME": str(tmp_path)}, timeout=120)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    first, after = read(log, "first"), read(log, "after")
    print("drain currents before %s and after %s" % (first, after))

    # the two equal devices differ, so a draw was made ...
    assert abs(first[0] - first[1]) > 1e-3 * abs(first[0])
    # ... and each keeps it through alterparam, reset and the temperature change
    assert after == pytest.approx(first, rel=1e-9)
