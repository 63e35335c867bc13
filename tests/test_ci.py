import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CPU_MINUTES = ROOT / ".ci" / "cpu_minutes"


def cpu_minutes(times):
    return subprocess.run([CPU_MINUTES], input=times, capture_output=True, text=True)


def test_the_children_times_are_summed():
    # 3 min of user and 1.5 min of system time, with the shell's own line left out
    done = cpu_minutes("9m0.004s 9m0.002s\n3m0.000s 1m30.000s\n")
    assert done.returncode == 0
    assert done.stdout == "ci: 4.5 CPU minutes (user and system time of its children)\n"


@pytest.mark.parametrize("children, shown, over", [
    ("100m0.000s 19m59.999s", "120.0", False),
    ("100m0.000s 20m0.000s", "120.0", False),
    ("100m0.000s 20m0.001s", "120.1", True),
    ("20m0.001s 100m0.000s", "120.1", True),
])
def test_the_budget_holds_120_minutes(children, shown, over):
    done = cpu_minutes(f"0m0.010s 0m0.010s\n{children}\n")
    assert done.stdout == f"ci: {shown} CPU minutes (user and system time of its children)\n"
    assert done.returncode == (1 if over else 0)
    assert ("over the budget of 120 CPU minutes" in done.stderr) is over


def test_a_decimal_comma_is_read():
    done = cpu_minutes("0m0,010s 0m0,010s\n1m30,000s 0m30,000s\n")
    assert done.returncode == 0
    assert "ci: 2.0 CPU minutes" in done.stdout


@pytest.mark.parametrize("times", [
    "",
    "0m0.010s 0m0.010s\n",
    "0m0.010s 0m0.010s\n1m0.000s\n",
    "0m0.010s 0m0.010s\n1m0.000s 0m1.000s 0m1.000s\n",
    "0m0.010s 0m0.010s\n1m0.000s 2ms\n",
    "0m0.010s 0m0.010s\n1h0.000s 0m1.000s\n",
    "0m0.010s 0m0.010s\n-1m0.000s 0m1.000s\n",
    "0m0.010s 0m0.010s\n1m0.000s 0m1.000s\n0m0.000s 0m0.000s\n",
])
def test_garbled_times_fail(times):
    done = cpu_minutes(times)
    assert done.returncode == 1
    assert done.stdout == ""
    assert "could not be read" in done.stderr


def test_the_builtin_times_of_a_shell_is_read(tmp_path):
    # a child that burns at least 0.3 s of CPU, which rounds up to 0.1 min
    burn = "import time\nstart = time.process_time()\nwhile time.process_time() - start < 0.3:\n    pass\n"
    script = f'"{sys.executable}" -c "$burn"\ntimes > "{tmp_path}/times"\n"{CPU_MINUTES}" < "{tmp_path}/times"\n'
    done = subprocess.run(["bash", "-c", "set -euo pipefail\n" + script], env={"burn": burn, "PATH": "/usr/bin:/bin"},
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout == "ci: 0.1 CPU minutes (user and system time of its children)\n"


def finish(root, body):
    """The run's exit trap, taken from .ci/run, around a body of its own."""
    text = (ROOT / ".ci" / "run").read_text()
    trap = text[text.index("cpu_times=$(mktemp)"):text.index("trap finish EXIT\n") + len("trap finish EXIT\n")]
    script = f"set -euo pipefail\nroot={root}\n{trap}{body}\n"
    return subprocess.run(["bash", "-c", script], capture_output=True, text=True)


@pytest.mark.parametrize("body, status", [("exit 0", 0), ("false", 1), ("exit 3", 3)])
def test_the_run_reports_its_cpu_minutes_on_every_exit(body, status):
    done = finish(ROOT, body)
    assert done.returncode == status
    assert done.stdout.endswith("CPU minutes (user and system time of its children)\n")


def test_a_run_without_its_cpu_minutes_fails(tmp_path):
    done = finish(tmp_path, "exit 0")
    assert done.returncode == 1
    assert "CPU minutes" not in done.stdout
