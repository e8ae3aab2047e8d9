# ------------------------------------------------------------------------------
# tests/test_decoder_netlist.py    ngspice check of the synthesised gain decoder
# ------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT            = Path(__file__).resolve().parents[1]
NETLIST         = ROOT / "build" / "pga_decoder.spice"
MAKE_CMD        = ["make", "-f", "synth/decoder.mk", "decoder"]
PDK             = "ihp-sg13g2"
VDD             = 1.2
TEMP            = 27
CODES           = range(16)
TAPS            = range(1, 16)
STATES          = [(code, att, dcoc) for dcoc in (0, 1) for att in (0, 1) for code in CODES]
LINES           = ("att_shunt_n", "att_bypass_n")
LOOP_LINES      = ("dcoc_on", "dcoc_off")
INPUTS          = [f"code{b}" for b in range(4)] + ["att", "dcoc"]
OUTPUTS         = [f"t{k}" for k in TAPS] + list(LINES) + list(LOOP_LINES)
PORTS           = INPUTS + OUTPUTS + ["vdd", "vss"]
NGSPICE_TIMEOUT = 300


# ------------------------------------------------------------------------------
# Netlist and operating point
# ------------------------------------------------------------------------------

def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    if not (Path(root) / PDK).is_dir():
        pytest.fail(f"kit {PDK} not found under PDK_ROOT={root}")
    return Path(root)


def node(code, att, dcoc, name):
    return f"c{code}a{att}d{dcoc}_{name}"


# Reference model
def expected(code, att, dcoc):
    levels = {f"t{k}": code >= k for k in TAPS}
    levels.update(att_shunt_n=not att, att_bypass_n=bool(att))
    levels.update(dcoc_on=bool(dcoc), dcoc_off=not dcoc)
    return levels


@pytest.fixture(scope="module")
def netlist():
    pdk_root()
    if shutil.which("make") is None:
        pytest.fail("make not found on PATH")
    env = dict(os.environ, TMPDIR="/tmp", TERM="xterm")
    run = subprocess.run(MAKE_CMD, cwd=ROOT, env=env, capture_output=True,
                         text=True, timeout=NGSPICE_TIMEOUT)
    if run.returncode != 0:
        pytest.fail(f"{' '.join(MAKE_CMD)} failed ({run.returncode}):\n"
                    f"{run.stdout}\n{run.stderr}")
    if not NETLIST.is_file():
        pytest.fail(f"netlist {NETLIST} missing after {' '.join(MAKE_CMD)}")
    return NETLIST


def deck_text(root, netlist_path):
    models = root / PDK / "libs.tech/ngspice/models/cornerMOSlv.lib"
    cells = root / PDK / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    lines = [
        "* pga_decoder netlist: all 16 codes with att and dcoc low and high, typical corner",
        f".lib {models} mos_tt",
        f".include {cells}",
        f".include {netlist_path}",
        f".temp {TEMP}",
        f"Vvdd vdd 0 {VDD}",
        "Vvss vss 0 0",
    ]
    # Code bits, att and dcoc from DC sources
    for code, att, dcoc in STATES:
        bits = [(code >> bit) & 1 for bit in range(4)] + [att, dcoc]
        for name, bit in zip(INPUTS, bits):
            net = node(code, att, dcoc, name)
            lines.append(f"V{net} {net} 0 {VDD if bit else 0}")
        nodes = [node(code, att, dcoc, name) for name in INPUTS + OUTPUTS]
        lines.append(f"Xdec_c{code}a{att}d{dcoc} {' '.join(nodes)} vdd vss pga_decoder")
    lines += [".control", "op"]
    lines += [f"print v({node(code, att, dcoc, name)})"
              for code, att, dcoc in STATES for name in OUTPUTS]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# One operating point of 64 decoders, one per code, att and dcoc
@pytest.fixture(scope="module")
def levels(netlist, tmp_path_factory):
    root = pdk_root()
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice not found on PATH")
    run_dir = tmp_path_factory.mktemp("decoder_ngspice")
    kit_init = root / PDK / "libs.tech/ngspice/.spiceinit"
    if not kit_init.is_file():
        pytest.fail(f"kit .spiceinit missing: {kit_init}")

    # Kit settings, single-threaded
    shutil.copyfile(kit_init, run_dir / ".spiceinit")
    with open(run_dir / ".spiceinit", "a", encoding="utf-8") as init:
        init.write("\nset num_threads=1\n")

    # Run
    (run_dir / "decoder.cir").write_text(deck_text(root, netlist.resolve()),
                                         encoding="utf-8")
    env = dict(os.environ, PDK_ROOT=str(root), PDK=PDK)
    run = subprocess.run([ngspice, "-b", "decoder.cir"], cwd=run_dir, env=env,
                         capture_output=True, text=True,
                         timeout=NGSPICE_TIMEOUT)
    (run_dir / "ngspice.log").write_text(run.stdout + run.stderr,
                                         encoding="utf-8")
    if run.returncode != 0:
        pytest.fail(f"ngspice exited {run.returncode}; log in "
                    f"{run_dir / 'ngspice.log'}:\n{run.stdout[-3000:]}"
                    f"\n{run.stderr[-3000:]}")

    # Output voltages by code, att and dcoc
    found = {}
    pattern = re.compile(r"^\s*v\(c(\d+)a([01])d([01])_(\w+)\)\s*=\s*(\S+)\s*$",
                         re.IGNORECASE)
    for line in run.stdout.splitlines():
        match = pattern.match(line)
        if match:
            key = (int(match[1]), int(match[2]), int(match[3]), match[4].lower())
            found[key] = float(match[5])
    missing = [(code, att, dcoc, name) for code, att, dcoc in STATES for name in OUTPUTS
               if (code, att, dcoc, name) not in found]
    if missing:
        pytest.fail(f"{len(missing)} values missing from ngspice output, "
                    f"first {missing[:5]}; log in {run_dir / 'ngspice.log'}")
    return found


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

def test_header_and_ports(netlist):
    text = netlist.read_text(encoding="utf-8")
    head = "\n".join(text.splitlines()[:8]).lower()
    for needed in ("generated", "do not edit", "make -f synth/decoder.mk decoder",
                   "rtl/pga_decoder.sv"):
        assert needed in head, f"header lacks {needed!r}"
    subckts = [l.split() for l in text.splitlines()
               if l.lower().startswith(".subckt")]
    assert subckts == [[".subckt", "pga_decoder", *PORTS]]
    assert "sg13_lv_nmos" not in text, "kit cell netlists must not be copied in"


@pytest.mark.parametrize("code, att, dcoc", STATES)
def test_state_decodes(levels, code, att, dcoc):
    wrong = []
    for name, high in expected(code, att, dcoc).items():
        volts = levels[(code, att, dcoc, name)]
        if high:
            ok = volts > 0.9 * VDD
        else:
            ok = volts < 0.1 * VDD
        if not ok:
            wrong.append(f"{name}={volts:.4g} V (want {'high' if high else 'low'})")
    assert not wrong, f"code {code} att {att} dcoc {dcoc}: " + ", ".join(wrong)


@pytest.mark.parametrize("code, att, dcoc", STATES)
def test_attenuator_lines_never_both_low(levels, code, att, dcoc):
    volts = {name: levels[(code, att, dcoc, name)] for name in LINES}
    assert max(volts.values()) > 0.9 * VDD, \
        f"code {code} att {att} dcoc {dcoc}: both attenuator lines low, {volts}"


# One high, one low
@pytest.mark.parametrize("code, att, dcoc", STATES)
def test_loop_lines_never_equal(levels, code, att, dcoc):
    volts = {name: levels[(code, att, dcoc, name)] for name in LOOP_LINES}
    assert max(volts.values()) > 0.9 * VDD and min(volts.values()) < 0.1 * VDD, \
        f"code {code} att {att} dcoc {dcoc}: loop lines not complementary, {volts}"
