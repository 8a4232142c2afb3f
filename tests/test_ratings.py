import contextlib
import io

import pytest

from dahlia import figures, ratings


def listing_line(number, name, nodes, model):
    return f"   {number} : {name} {' '.join(nodes)} {name[2:].rsplit('.', 1)[0]}:{model} w=1e-06 l=1.3e-07\n"


def raw_text(voltages):
    names = list(voltages)
    lines = ["Title: ratings", "Plotname: Operating Point", "Flags: real",
             f"No. Variables: {len(names)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\tv({name})\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for index, name in enumerate(names):
        prefix = " 0\t" if index == 0 else "\t"
        lines.append(f"{prefix}{voltages[name]:.15e}")
    return "\n".join(lines) + "\n"


# One bias block on vdd with two lv devices, and one driver on a rail whose devices
# are outside the check even where a pair exceeds the lv rating.
BIAS_FIRST = [
    ("n.xtop.xbias.xa.nsg13_lv_pmos", ("xtop.xbias.p", "xtop.xbias.g", "vdd", "vdd"), "sg13g2_lv_pmos_psp"),
    ("n.xtop.xbias.xb.nsg13_lv_nmos", ("xtop.xbias.p", "xtop.xbias.g", "xtop.xbias.s", "0"), "sg13g2_lv_nmos_psp"),
    ("n.xtop.xbias.xc.nsg13_hv_pmos", ("xtop.xbias.p", "xtop.xbias.p", "vdd", "vdd"), "sg13g2_hv_pmos_psp"),
    ("n.xtop.xdriver.xd.nsg13_lv_nmos", ("rail", "in", "0", "0"), "sg13g2_lv_nmos_psp_rf"),
]
VOLTAGES = {"vdd": 1.75, "xtop.xbias.p": 1.3, "xtop.xbias.g": 0.8, "xtop.xbias.s": 0.1, "rail": 1.5, "in": 0.0}


def write_case(directory, devices, voltages=VOLTAGES, points=("op_0", "op_1200")):
    text = "".join(listing_line(100 + index, *device) for index, device in enumerate(devices))
    (directory / "listing.txt").write_text(" 99 : .model xtop:sg13g2_lv_nmos_psp psp103va type=+1\n" + text)
    for point in points:
        (directory / f"{point}.raw").write_text(raw_text(voltages))


def test_worst_pair_known_answer(tmp_path):
    write_case(tmp_path, BIAS_FIRST)
    devices = ratings.read_devices(tmp_path / "listing.txt")
    assert [device.kind for device in devices] == ["lv", "lv", "hv", "lv"]
    assert devices[0].block == "xtop.xbias"
    points = {"op_0": ratings.read_operating_point(tmp_path / "op_0.raw")}
    worst, checked, blocks = ratings.worst_pairs(devices, points)
    assert blocks == ["xtop.xbias"]
    assert checked == 3
    # the nmos's drain sits 1.3 V above its grounded bulk; the pmos's largest pair is 0.95 V
    assert worst["lv"].volts == pytest.approx(1.3)
    assert worst["lv"].device == "n.xtop.xbias.xb.nsg13_lv_nmos"
    assert worst["lv"].pair == "db"
    assert worst["hv"].volts == pytest.approx(0.45)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_pair_in_both_orders(tmp_path, order):
    write_case(tmp_path, BIAS_FIRST[::order])
    status, printed, error = run(tmp_path, 2)
    assert status == 0, error
    assert printed["lv_worst_v"] == pytest.approx(1.3)
    assert printed["hv_worst_v"] == pytest.approx(0.45)
    assert printed["devices_checked"] == 3


def test_rail_block_is_outside_the_check(tmp_path):
    write_case(tmp_path, BIAS_FIRST[3:] + BIAS_FIRST[:1])
    status, printed, error = run(tmp_path, 2)
    assert status == 0, error
    assert printed["lv_worst_v"] == pytest.approx(0.95)
    assert printed["devices_checked"] == 1


def test_faulty_inputs_fail(tmp_path):
    write_case(tmp_path, BIAS_FIRST)
    assert run(tmp_path, 3)[0] == 1

    voltages = dict(VOLTAGES)
    del voltages["xtop.xbias.s"]
    write_case(tmp_path, BIAS_FIRST, voltages)
    assert run(tmp_path, 2)[0] == 1

    write_case(tmp_path, BIAS_FIRST)
    raw = (tmp_path / "op_0.raw").read_text()
    (tmp_path / "op_0.raw").write_text(raw.replace("1.300000000000000e+00", "1.3x", 1))
    assert run(tmp_path, 2)[0] == 1
    (tmp_path / "op_0.raw").write_text(raw.rstrip("\n"))
    assert run(tmp_path, 2)[0] == 1

    write_case(tmp_path, BIAS_FIRST[3:])
    assert run(tmp_path, 2)[0] == 1
    (tmp_path / "listing.txt").write_text(" 99 : .model x psp103va\n")
    assert run(tmp_path, 2)[0] == 1


def run(directory, points):
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        status = figures.main(["ratings", str(directory), "--points", str(points)])
    printed = {}
    for line in out.getvalue().splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            printed[name] = float(value)
    return status, printed, err.getvalue()
