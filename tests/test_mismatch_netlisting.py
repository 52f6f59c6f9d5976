import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ROOT / "spice"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/continuous"
KIT_FILES = ("parameters_fet_tt.spice", "parameters_res_nom.spice", "parameters_cap_nom.spice", "models_global.spice",
             "models_fet.spice")

# Eight seeds read the single finger's spread 1.6 times the kit's; 32 hold it within about 12%.
SEEDS = tuple(range(1, 33))
WIDTH = 2.0
LENGTH = 0.5
FINGER_CURRENT = 10e-6
PFET_MISMATCH = 5.856e-3  # sw_mm_vth0 of pfet_01v8 in the kit's global parameters, V um

# Files whose devices still carry m without mult; each is changed with its own block.
MISSES = {
}

DECK = """* one PMOS diode, threshold spread over seeds
.param MC_MM_SWITCH={switch}
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
{includes}
vdd vdd 0 1.8
Xdiode gate gate vdd vdd sky130_fd_pr__pfet_01v8 w={width} l={length} {fingers} as={area} ad={area} ps={perimeter} pd={perimeter}
Ibias gate 0 {current}
.control
{runs}
quit
.endc
.end
"""

# mc_source parses the deck again, so each seed draws the kit's AGAUSS terms afresh.
RUN = """setseed {seed}
mc_source
op
echo "gate_{seed} = $&v(gate)"
destroy all"""


# STATIC CHECK OF THE NETLISTS

def logical_lines(text):
    """Netlist lines with their continuations joined, comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def finger_misses(text):
    """Device lines whose m and mult differ (either missing counts as 1)."""
    misses = []
    for line in logical_lines(text):
        if line[0].lower() not in "xm" or not re.search(r"sky130_fd_pr__", line, re.IGNORECASE):
            continue
        values = {}
        for name in ("m", "mult"):
            found = re.findall(r"(?<![\w.])%s\s*=\s*(\S+)" % name, line, re.IGNORECASE)
            if len(found) > 1:
                misses.append(line)
                break
            if found:
                try:
                    values[name] = int(found[0])
                except ValueError:
                    raise ValueError("finger count is not a number: %r" % line)
        else:
            if values.get("m", 1) != values.get("mult", 1):
                misses.append(line)
    return misses


def test_a_device_with_m_alone_is_caught():
    assert finger_misses("X1 d g s b sky130_fd_pr__pfet_01v8 w=1 l=1 m=4 as=0.29 $ four units") != []


def test_a_device_with_mult_beside_m_passes():
    assert finger_misses("X1 d g s b sky130_fd_pr__pfet_01v8 w=1 l=1 m=4 mult=4 as=0.29 $ m=8 in a comment") == []
    assert finger_misses("X1 d g s b sky130_fd_pr__pfet_01v8 W=1 L=1 M=4 MULT=4") == []


def test_unequal_m_and_mult_are_caught_in_both_orders():
    assert finger_misses("X1 d g s b sky130_fd_pr__pfet_01v8 w=1 l=1 m=4 mult=2") != []
    assert finger_misses("X1 d g s b sky130_fd_pr__pfet_01v8 w=1 l=1 m=2 mult=4") != []


def test_mult_alone_is_caught():
    assert finger_misses("X1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=1 mult=4") != []


def test_a_continuation_line_is_read():
    assert finger_misses("X1 d g s b sky130_fd_pr__pfet_01v8 w=1 l=1\n+ m=4 as=0.29") != []
    assert finger_misses("X1 d g s b sky130_fd_pr__pfet_01v8 w=1 l=1\n+ m=4 mult=4") == []


def test_single_devices_and_other_lines_pass():
    assert finger_misses("X1 d g s b sky130_fd_pr__pfet_01v8 w=1 l=1 m=1\nCwire a 0 2f\n* m=4 note") == []


def test_a_finger_count_that_is_not_a_number_raises():
    with pytest.raises(ValueError):
        finger_misses("X1 d g s b sky130_fd_pr__pfet_01v8 w=1 l=1 m={units} mult=4")


def netlist_cases():
    files = sorted(BLOCKS.glob("*.spice"))
    cases = []
    for path in files:
        marks = [pytest.mark.xfail(strict=True, reason=MISSES[path.name])] if path.name in MISSES else []
        cases.append(pytest.param(path, id=path.name, marks=marks))
    return cases


def test_the_block_netlists_are_found():
    names = set(path.name for path in BLOCKS.glob("*.spice"))
    assert {"cp.spice", "bias.spice", "dac.spice", "band_bank.spice"} <= names
    assert set(MISSES) <= names


@pytest.mark.parametrize("path", netlist_cases())
def test_every_multi_finger_device_carries_mult(path):
    misses = finger_misses(path.read_text())
    assert misses == [], "%s: %d devices without mult equal to m, first: %s" % (path.name, len(misses), misses[0])


# MISMATCH OF ONE DEVICE IN NGSPICE

def simulate(folder, name, fingers, switch=1, seeds=SEEDS):
    """Gate voltage of a PMOS diode at 10 uA a finger, one operating point a seed."""
    assert shutil.which("ngspice"), "ngspice is not on the path"
    for file in KIT_FILES:
        assert (KIT / file).exists(), "kit file missing: %s" % (KIT / file)
    count = int(re.search(r"\bm=(\d+)", fingers).group(1)) if "m=" in fingers else 1
    area = round(WIDTH * 0.29, 4)
    deck = DECK.format(switch=switch,
                       includes="\n".join(".include %s" % (KIT / file) for file in KIT_FILES),
                       width=WIDTH, length=LENGTH, fingers=fingers, area=area, perimeter=round(2 * (WIDTH + 0.29), 4),
                       current=FINGER_CURRENT * count,
                       runs="\n".join(RUN.format(seed=seed) for seed in seeds))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    (folder / ("%s.sp" % name)).write_text(deck)
    result = subprocess.run(["ngspice", "-b", "%s.sp" % name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert not re.search(r"\berror\b|could not find|singular", log, re.IGNORECASE), log
    gates = {}
    for line in log.splitlines():
        match = re.match(r"\s*gate_(\d+) = (\S+)\s*$", line)
        if match:
            gates[int(match.group(1))] = float(match.group(2))
    assert sorted(gates) == sorted(seeds), log
    return [gates[seed] for seed in seeds]


def spread(gates, nominal):
    return math.sqrt(sum((gate - nominal) ** 2 for gate in gates) / len(gates))


@pytest.fixture(scope="module")
def gates(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mismatch")
    nominal = simulate(folder, "nominal", "m=1", switch=0, seeds=SEEDS[:1])[0]
    nominal_four = simulate(folder, "nominal_four", "m=4 mult=4", switch=0, seeds=SEEDS[:1])[0]
    return {"nominal": nominal,
            "nominal_four": nominal_four,
            "single": simulate(folder, "single", "m=1"),
            "m_alone": simulate(folder, "m_alone", "m=4"),
            "with_mult": simulate(folder, "with_mult", "m=4 mult=4")}


def test_mult_leaves_the_nominal_device_alone(gates):
    # four fingers at four times the current sit at the single finger's gate voltage
    assert gates["nominal_four"] == pytest.approx(gates["nominal"], abs=1e-6)
    assert 0.6 < 1.8 - gates["nominal"] < 1.4


def test_seeds_draw_different_offsets(gates):
    assert len(set(round(gate, 7) for gate in gates["single"])) == len(SEEDS)


def test_single_finger_spread_is_the_kits(gates):
    expected = PFET_MISMATCH / math.sqrt(WIDTH * LENGTH)
    assert 0.6 * expected < spread(gates["single"], gates["nominal"]) < 1.6 * expected


def test_four_fingers_with_mult_halve_the_spread(gates):
    single = spread(gates["single"], gates["nominal"])
    assert spread(gates["with_mult"], gates["nominal"]) / single == pytest.approx(0.5, abs=0.08)


def test_four_fingers_with_m_alone_keep_the_single_finger_spread(gates):
    single = spread(gates["single"], gates["nominal"])
    with_mult = spread(gates["with_mult"], gates["nominal"])
    m_alone = spread(gates["m_alone"], gates["nominal"])
    assert m_alone / single == pytest.approx(1.0, abs=0.15)
    assert m_alone > 1.6 * with_mult
