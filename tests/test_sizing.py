import csv
import re

import pytest

import gmid
import size_pirbb

CELLS = size_pirbb.pathlib.Path(__file__).resolve().parent.parent / "cells"

# sizing name: the instances in the cells that carry that size
INSTANCES = {
    "xm1": ["xm1", "xm2"], "xm2": ["xm2"], "xm1r": ["xm1r", "xm2r"],
    "xm5d": ["xm5d"], "xm5c": ["xm5c"], "xm5": ["xm5"], "xm4b": ["xm4b"],
    "xm3d": ["xm3d"], "xm3p": ["xm3p", "xm3n"], "xm4p": ["xm4p", "xm4n"],
    "xm6p": ["xm6p", "xm6n"], "xm7d": ["xm7d"], "xm7p": ["xm7p", "xm7n"], "xm6r": ["xm6r"], "xm7r": ["xm7r"],
    "xm11": ["xm11"], "xm9": ["xm9"], "xm9d": ["xm9d"], "xm10": ["xm10"], "xm8p": ["xm8p", "xm8n"],
    "xmbd": ["xmbd"], "xmt": ["xmt"], "xma": ["xma", "xmb"], "xmla": ["xmla", "xmlb"], "xmh": ["xmh"],
    "xmn1": ["xmn1", "xmn3"], "xmn2": ["xmn2", "xmn4"],
    "xmp1": ["xmp1", "xmp3", "xmp5", "xmp7", "xmp9"], "xmp2": ["xmp2", "xmp4", "xmp6", "xmp8", "xmp10"],
    "xm5d_cm": ["xm5d"], "xm5p_cm": ["xm5p", "xm5n"], "xm1_cm": ["xm1", "xm2"], "xm6_cm": ["xm6"], "xm3_cm": ["xm3", "xm4"],
    "xsinp": ["xsinp", "xsinn"], "xs4p": ["xs4p", "xs4n"], "xs8p": ["xs8p", "xs8n"],
    "xi1p": ["xi1p"], "xi1n": ["xi1n"], "xi2p": ["xi2p"], "xi2n": ["xi2n"], "xd4p": ["xd4p", "xd8p"], "xd4n": ["xd4n", "xd8n"],
}
PASSIVES = {
    "xrinp": ["xrinp", "xrinn"],
    "xrf1p": [f"xrf{unit}{side}" for side in "pn" for unit in range(1, 9)],
    "xrshift": ["xrshift"], "xrp": ["xrp"], "xrsp": ["xrsp", "xrsn"], "xrdeg": ["xrdeg"],
    "xrcmp": ["xrcmp", "xrcmn"], "xrwp": ["xrwp", "xrwn"], "xrw10": ["xrw10"], "xrz": ["xrz"],
    "xccp": ["xccp", "xccn"], "xcsp": ["xcsp", "xcsn"], "xchl": ["xchl", "xchh"],
}


def cell_devices(cell):
    devices = {}
    for line in (CELLS / f"{cell}.spice").read_text().splitlines():
        line = line.split(" $ ")[0]
        if not line.startswith("x"):
            continue
        words = line.split()
        values = dict(word.split("=") for word in words if "=" in word)
        devices[words[0]] = values
    return devices


def microns(text):
    assert text.endswith("u"), text
    return float(text[:-1])


def test_zero_on_output_pole_hand_case():
    rz = size_pirbb.nulling_resistor(gm6=2e-3, cl=2e-12, cc=1e-12)
    assert rz == pytest.approx(1500)
    assert size_pirbb.compensation_zero(rz, 2e-3, 1e-12) == pytest.approx(-1e9)
    assert size_pirbb.output_pole(2e-3, 2e-12) == pytest.approx(-1e9)


def test_halved_gm6_parts_zero_and_pole():
    assert size_pirbb.nulling_resistor(gm6=1e-3, cl=2e-12, cc=1e-12) == pytest.approx(3000)
    zero = size_pirbb.compensation_zero(1500, 1e-3, 1e-12)
    pole = size_pirbb.output_pole(1e-3, 2e-12)
    assert zero / pole == pytest.approx(4)


@pytest.mark.parametrize("named", [{"ss_cold": 4.4, "ff_cold": 3.1}, {"ff_cold": 3.1, "ss_cold": 4.4}])
def test_least_picks_the_smaller_in_both_orders(named):
    assert size_pirbb.least(named) == ("ff_cold", 3.1)
    assert size_pirbb.greatest(named) == ("ss_cold", 4.4)


def test_least_of_nothing_fails():
    with pytest.raises(size_pirbb.SizingError):
        size_pirbb.least({})


def test_missing_table_fails(tmp_path):
    with pytest.raises(gmid.TableError, match="no such table"):
        gmid.Tables(tmp_path).curve("nmos", "tt", 0.5)


def test_garbled_table_fails(tmp_path, tables):
    lines = (tables / "nmos_tt.csv").read_text().splitlines()
    lines[10] = lines[10].replace("e-", "q-", 1)
    (tmp_path / "nmos_tt.csv").write_text("\n".join(lines) + "\n")
    with pytest.raises(gmid.TableError, match="not a number"):
        gmid.Tables(tmp_path).curve("nmos", "tt", 0.5)


def test_short_row_fails(tmp_path, tables):
    lines = (tables / "pmos_tt.csv").read_text().splitlines()
    lines[3] = ",".join(lines[3].split(",")[:-2])
    (tmp_path / "pmos_tt.csv").write_text("\n".join(lines) + "\n")
    with pytest.raises(gmid.TableError, match="fields"):
        gmid.Tables(tmp_path).curve("pmos", "tt", 0.5)


def test_missing_resistor_table_fails(tmp_path):
    with pytest.raises(gmid.TableError):
        gmid.Tables(tmp_path).resistor_ohms("typ", 7.5)


def test_table_densities_are_physical(tables):
    curve = gmid.Tables(tables).curve("nmos", "tt", 0.5)
    assert 1e-6 < curve.density_at_gmid(18) < 4e-6
    assert curve.density_at_gmid(10) > curve.density_at_gmid(18)


def test_gate_tied_well_lowers_vsg(tables):
    table = gmid.Tables(tables)
    plain = table.curve("pmos", "ss_cold", 0.25).at_density(1e-6, "vgs")
    forward = table.curve("pmos", "ss_cold", 0.25, "satgw").at_density(1e-6, "vgs")
    assert 0.04 < plain - forward < 0.12


def test_m8_gate_stays_under_a_quarter_of_cc(tables):
    table = gmid.Tables(tables)
    devices = size_pirbb.size_all(table)
    fingers = devices["xm8p"]["ng"]
    for corner in size_pirbb.CORNERS:
        gate = size_pirbb.m8_gate(table, devices, corner, fingers)
        print(f"{corner}: M8 gate {gate * 1e15:.0f} fF, Cc/4 {size_pirbb.quarter_cc(corner) * 1e15:.0f} fF")
        assert gate <= size_pirbb.quarter_cc(corner)
    assert devices["xm10"]["current"] == pytest.approx(devices["xm11"]["current"])


def test_quarter_cc_follows_the_capacitor_corner():
    assert size_pirbb.quarter_cc("tt") == pytest.approx(250e-15)
    assert size_pirbb.quarter_cc("ff_cold") == pytest.approx(225e-15)
    assert not 230e-15 <= size_pirbb.quarter_cc("ff_cold")
    assert 230e-15 <= size_pirbb.quarter_cc("ss_cold")


def test_m8_at_the_extremes_keeps_p3_above_four_crossovers(tables, tmp_path, capsys):
    result = size_pirbb.report(gmid.Tables(tables), tmp_path / "sizes.csv")
    out = capsys.readouterr().out
    for corner in ("ss_cold", "ff_cold"):
        assert re.search(rf"{corner}: W8 = [\d.]+ um, L8 = [\d.]+ um, cgg8 = \d+ fF", out)
    assert result["fit"][1] >= size_pirbb.FIT_RATIO
    print(out)


def test_cells_carry_the_sizes(tables, tmp_path):
    devices = size_pirbb.size_all(gmid.Tables(tables))
    found = {}
    for cell in {device["cell"] for device in devices.values()}:
        found[cell] = cell_devices(cell)
    for name, device in devices.items():
        for instance in INSTANCES[name]:
            values = found[device["cell"]][instance]
            assert microns(values["l"]) == pytest.approx(device["l_um"]), f"{instance} length"
            assert microns(values["w"]) == pytest.approx(device["w_um"]), f"{instance} width"
            assert int(values["ng"]) == device["ng"], f"{instance} fingers"


def test_passives_carry_the_sizes(tables):
    parts = size_pirbb.passives(gmid.Tables(tables))
    assert set(parts) == set(PASSIVES)
    for name, part in parts.items():
        values = cell_devices(part["cell"])
        for instance in PASSIVES[name]:
            assert microns(values[instance]["w"]) == pytest.approx(part["w_um"]), f"{instance} width"
            assert microns(values[instance]["l"]) == pytest.approx(part["l_um"]), f"{instance} length"
            assert int(values[instance].get("b", "0")) == part["b"], f"{instance} bends"


def test_every_device_is_sized(tables):
    table = gmid.Tables(tables)
    sized = {(device["cell"], instance) for name, device in size_pirbb.size_all(table).items() for instance in INSTANCES[name]}
    sized |= {(part["cell"], instance) for name, part in size_pirbb.passives(table).items() for instance in PASSIVES[name]}
    for cell in ("pirbb_bias", "pirbb_stage1", "pirbb_stage2", "pirbb_rzbias", "pirbb_cmfb", "pirbb_fbnet"):
        for instance, values in cell_devices(cell).items():
            if "c" in values and "w" not in values:
                continue
            assert (cell, instance) in sized, f"{cell} {instance} has no size from make sizing"
