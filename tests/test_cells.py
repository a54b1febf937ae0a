"""The hand-written analog cells carry what the benches need to time them as built.

signoff 1.6c simulates a kit cell inside one of our schematic cells from the kit's plain netlist, with
no junction areas and no wiring, even where the configuration names an extracted one (signoff/pending,
tool_kit_cells_in_schematics). This check stands in for the clock driver and the other analog cells:
none of them holds a kit standard cell, and every transistor has its junction areas and perimeters.
The encoder and register are kit cells from synthesis and are timed by their own flow, not here.
"""
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
ANALOG = ["saarl_bias", "saarl_clkdrv", "saarl_ladder", "saarl_latch", "saarl_preamp", "saarl_srlatch"]
FET = re.compile(r"\bsky130_fd_pr__[np]fet_\w+", re.I)


def instances(text):
    return [line.split(";")[0] for line in text.splitlines() if line[:1].lower() == "x"]


def kit_cells(text):
    return [line for line in instances(text) if "sky130_fd_sc_" in line]


def missing_junctions(text):
    bad = []
    for line in instances(text):
        if not FET.search(line):
            continue
        keys = dict(re.findall(r"\b(ad|as|pd|ps)=(\S+)", line))
        if set(keys) != {"ad", "as", "pd", "ps"} or any(
                not value.startswith("{") and float(value) <= 0 for value in keys.values()):
            bad.append(line)
    return bad


@pytest.mark.parametrize("cell", ANALOG)
def test_no_kit_standard_cell(cell):
    assert not kit_cells((ROOT / "cells" / f"{cell}.spice").read_text())


@pytest.mark.parametrize("cell", ANALOG)
def test_every_transistor_has_junctions(cell):
    assert not missing_junctions((ROOT / "cells" / f"{cell}.spice").read_text())


def test_finds_a_kit_cell_and_a_bare_transistor():
    text = ("xpdinv PD VSS VSS VDD VDD PDB sky130_fd_sc_hd__inv_1 ; static\n"
            "xbare Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1\n"
            "xzero Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0 as=0.1 pd=1 ps=1\n"
            "xgood Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.1 as=0.1 pd=1 ps=1\n")
    assert len(kit_cells(text)) == 1
    assert [line.split()[0] for line in missing_junctions(text)] == ["xbare", "xzero"]
