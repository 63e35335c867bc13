import os
import re
import shutil
import subprocess

from hilowell import devices


def test_mim_area_capacitance_matches_the_kit_model(tmp_path):
    """A second calculation of mim_capacitance_ff: charge one unit from 1 uA for 10 ns in ngspice."""
    assert shutil.which("ngspice"), "ngspice is not installed"
    library = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    (tmp_path / "mim.sp").write_text(f"""one cap_mim_m3_1 unit charged from a current source
.lib {library} tt
xc top 0 sky130_fd_pr__cap_mim_m3_1 w=6.27 l=6.27
icharge 0 top dc 1u
.ic v(top)=0
.control
set num_threads=1
tran 0.1n 10n uic
meas tran rise find v(top) at=10n
let farad = 1e-6 * 10e-9 / rise
echo "mim_ff = $&farad"
.endc
.end
""")
    run = subprocess.run(["ngspice", "-b", "mim.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    match = re.search(r"^mim_ff = ([0-9.eE+-]+)$", run.stdout, re.MULTILINE)
    assert match, run.stdout
    simulated = float(match.group(1)) * 1e15
    assert abs(simulated / devices.mim_capacitance_ff(6.27, 6.27) - 1) < 0.01
