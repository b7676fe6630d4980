# ----------------------------------------------------------------------------
# test_merge_fingers.py    extracted fingers merged into kit devices
# ----------------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

import pytest

import merge_fingers

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"


def merged(run_tool, cases, tmp_path, schematic=True):
    out = tmp_path / "merged.spice"
    arguments = [cases / "merge_fingers_extracted.spice", out]
    if schematic:
        arguments += ["--schematic", cases / "merge_fingers_schematic.spice"]
    result = run_tool("merge_fingers.py", *arguments)
    assert result.returncode == 0, result.stderr
    return result, out.read_text().splitlines()


def device(lines, name):
    found = [line for line in lines if line.split()[0] == name]
    assert len(found) == 1, f"{name} in {lines}"
    return found[0]


# ----------------------------------------------------------------------------
# Merging
# ----------------------------------------------------------------------------

def test_alike_fingers_become_copies(run_tool, cases, tmp_path):
    result, lines = merged(run_tool, cases, tmp_path)
    line = device(lines, "XMA")
    assert line.startswith("XMA A G VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.25 ")
    assert "ad=0.58 as=1.16 pd=4.29 ps=8.58 m=3 mult=3" in line
    assert "7 fingers as 4 devices, 1 left out" in result.stdout


def test_other_junctions_stay_apart(run_tool, cases, tmp_path):
    _, lines = merged(run_tool, cases, tmp_path)
    line = device(lines, "XMA_2")
    assert "ad=0.58 as=0 pd=4.29 ps=0" in line
    assert " m=" not in line


def test_one_net_device_left_out(run_tool, cases, tmp_path):
    _, lines = merged(run_tool, cases, tmp_path)
    assert not [line for line in lines if "VSS VSS VSS VSS" in line]


def test_other_lines_copied(run_tool, cases, tmp_path):
    _, lines = merged(run_tool, cases, tmp_path)
    assert "Cw0 A B 1.5e-15" in lines
    assert "Cw1 A VSS 2.25f" in lines
    assert "X9 OUT VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10" in lines
    assert lines[-1] == ".ends pair"


def test_names_from_schematic(run_tool, cases, tmp_path):
    _, lines = merged(run_tool, cases, tmp_path)
    assert device(lines, "XMB").startswith("XMB B G VSS VSS")
    assert device(lines, "XMO").startswith("XMO OUT A VDD VDD")
    assert device(lines, "XRO") == "XRO OUT B VSS sky130_fd_pr__res_high_po w=1 l=5"
    # a resistor piece on a net that the schematic lacks keeps its own name
    assert device(lines, "X8").startswith("X8 net_1 VSS VSS")


def test_names_kept_without_schematic(run_tool, cases, tmp_path):
    _, lines = merged(run_tool, cases, tmp_path, schematic=False)
    names = [line.split()[0] for line in lines if line.startswith("X")]
    assert "XMA" not in names
    assert sum(name.startswith("XF") for name in names) == 4


def test_scaled_numbers():
    assert merge_fingers.number("1.7748k") == pytest.approx(1774.8)
    assert merge_fingers.number("2.25f") == pytest.approx(2.25e-15)
    assert merge_fingers.number("3meg") == pytest.approx(3e6)
    assert merge_fingers.number("0.58") == pytest.approx(0.58)
    with pytest.raises(ValueError):
        merge_fingers.number("abc")


def test_no_transistor_fails(run_tool, tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text("* empty\n.subckt empty A B\nR1 A B 1k\n.ends empty\n")
    result = run_tool("merge_fingers.py", path, tmp_path / "out.spice")
    assert result.returncode != 0
    assert "no transistor" in result.stderr


# ----------------------------------------------------------------------------
# Against the kit's models
# ----------------------------------------------------------------------------

FINGERS = 24
DECK = """merged fingers against each finger, ss, 105 C
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include {kit}/continuous/parameters_fet_ss.spice
.include {kit}/continuous/parameters_res_high.spice
.include {kit}/continuous/parameters_cap_high.spice
.include {kit}/continuous/models_global.spice
.include {kit}/continuous/models_fet.spice
.include {kit}/continuous/models_bjt.spice
.include {kit}/continuous/models_diodes.spice
.include {kit}/continuous/models_resistors.spice
.include {kit}/continuous/models_capacitors.spice
.include {kit}/corners/ss.spice
.include {kit}/corners/ss/specialized_cells.spice
.include {kit}/rescap/res_high__cap_high.spice
.include {kit}/rescap/res_high__cap_high__lin.spice
.temp 105
.include {block}
VG g 0 0.8
VD d 0 0.4
XB d g 0 block
.control
op
let id = -i(vd)
echo "id = $&id"
.endc
.end
"""


def drain_current(tmp_path, block):
    folder = tmp_path / block.stem
    folder.mkdir()
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    deck = folder / "deck.sp"
    deck.write_text(DECK.format(kit=KIT, block=block))
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                            cwd=folder, timeout=300, env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    match = re.search(r"^id = (\S+)$", result.stdout, re.M)
    assert match, result.stdout + result.stderr
    return float(match.group(1))


@pytest.mark.skipif(not KIT.is_dir(), reason="the kit's combined models are not under $PDK_ROOT")
def test_copies_match_fingers_at_ss(run_tool, tmp_path):
    """The kit's ss threshold shift depends on each instance's width: copies
    of a finger carry the fingers' current, one device with nf does not."""
    finger = "sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=0.25"
    extracted = tmp_path / "fingers.spice"
    extracted.write_text("* block, extracted by Magic\n.subckt block D G S\n"
                         + "".join(f"X{index} D G S S {finger}\n" for index in range(FINGERS))
                         + ".ends block\n")
    copies = tmp_path / "copies.spice"
    result = run_tool("merge_fingers.py", extracted, copies)
    assert result.returncode == 0, result.stderr
    wide = tmp_path / "wide.spice"
    wide.write_text("* block as one device\n.subckt block D G S\n"
                    f"X0 D G S S sky130_fd_pr__nfet_01v8 w={4 * FINGERS} l=0.25 nf={FINGERS} "
                    f"ad={0.58 * FINGERS:g} as={1.16 * FINGERS:g} pd={4.29 * FINGERS:g} ps={8.58 * FINGERS:g}\n"
                    ".ends block\n")
    reference = drain_current(tmp_path, extracted)
    assert drain_current(tmp_path, copies) == pytest.approx(reference, rel=1e-6)
    assert abs(drain_current(tmp_path, wide) / reference - 1) > 0.01
