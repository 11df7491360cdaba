"""scripts/ctrl_spice.py: the synthesised ctrl as a SPICE subcircuit in the kit's pin order."""
import copy
import importlib.util
import json
import os

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("ctrl_spice",
                                              os.path.join(ROOT, "scripts", "ctrl_spice.py"))
ctrl_spice = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ctrl_spice)

LIB = """* a two-cell stand-in for the kit's library, pins in the kit's order
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ends
"""


def design():
    """ctrl with every port: D[i] through a flip-flop; T and B from inverters of the flops."""
    bits = iter(range(2, 1000))
    ports = {"CLK": [next(bits)], "RST_N": [next(bits)], "D": [next(bits) for _ in range(8)],
             "T": [next(bits) for _ in range(15)], "B": [next(bits) for _ in range(4)]}
    cells = {}
    q = [next(bits) for _ in range(8)]
    for i in range(8):
        cells[f"$ff{i}"] = {"hide_name": 1, "type": "sg13g2_dfrbpq_1",
                            "port_directions": {"Q": "output", "CLK": "input", "D": "input",
                                                "RESET_B": "input"},
                            "connections": {"Q": [q[i]], "CLK": ports["CLK"], "D": [ports["D"][i]],
                                            "RESET_B": ports["RST_N"]}}
    for j, y in enumerate(ports["T"] + ports["B"]):
        cells[f"u_out{j}"] = {"hide_name": 0, "type": "sg13g2_inv_1",
                              "port_directions": {"Y": "output", "A": "input"},
                              "connections": {"Y": [y], "A": [q[j % 8]]}}
    mod = {"ports": {n: {"direction": "input" if n in ("CLK", "RST_N", "D") else "output",
                         "bits": b} for n, b in ports.items()},
           "cells": cells,
           "netnames": {"q": {"hide_name": 0, "bits": q}}}
    return {"modules": {"ctrl": mod}}


def write(tmp_path, d):
    j = tmp_path / "ctrl.json"
    j.write_text(json.dumps(d))
    lib = tmp_path / "lib.spice"
    lib.write_text(LIB)
    out = tmp_path / "ctrl.spice"
    ctrl_spice.write(str(j), str(out), str(lib))
    return out.read_text()


def test_kit_pin_order_and_ports(tmp_path):
    text = write(tmp_path, design())
    lines = text.splitlines()
    sub = [ln for ln in lines if ln.startswith(".subckt")][0].split()
    assert sub[1:6] == ["ctrl", "DVDD", "DVSS", "CLK", "RST_N"]
    assert sub[6:14] == [f"D[{i}]" for i in range(7, -1, -1)]
    assert sub[14] == "T[14]" and sub[-1] == "B[0]"
    ff = [ln for ln in lines if ln.endswith("sg13g2_dfrbpq_1")][0].split()
    assert ff[1:] == ["q_0", "CLK", "D[0]", "RST_N", "DVDD", "DVSS", "sg13g2_dfrbpq_1"]
    inv = [ln for ln in lines if ln.startswith("Xu_out0 ")][0].split()
    assert inv[1:] == ["T[0]", "q_0", "DVDD", "DVSS", "sg13g2_inv_1"]


def test_refusals(tmp_path):
    cases = []
    d = design(); d["modules"]["ctrl"]["cells"]["u_out0"]["type"] = "sg13g2_nokit_1"; cases.append(d)
    d = design(); d["modules"]["ctrl"]["cells"]["u_out0"]["connections"]["Z"] = [5]; cases.append(d)
    d = design(); d["modules"]["ctrl"]["cells"]["u_out0"]["connections"]["A"] = ["0"]; cases.append(d)
    d = design(); del d["modules"]["ctrl"]["cells"]["u_out0"]["connections"]["A"]; cases.append(d)
    d = design(); del d["modules"]["ctrl"]["cells"]["u_out0"]; cases.append(d)  # T[0] undriven
    d = design(); d["modules"]["ctrl"]["ports"]["T"]["bits"].pop(); cases.append(d)
    d = design(); d["modules"]["ctrl"]["cells"]["u_out0"]["connections"]["A"] = [999]; cases.append(d)
    d = design(); c = d["modules"]["ctrl"]["cells"]                      # two drivers on T[1]
    c["u_out0"]["connections"]["Y"] = c["u_out1"]["connections"]["Y"]; cases.append(d)
    for d in cases:
        with pytest.raises(ctrl_spice.MapError):
            write(tmp_path, copy.deepcopy(d))


def test_unread_output_gets_its_own_net(tmp_path):
    d = design()
    cells = d["modules"]["ctrl"]["cells"]
    cells["u_spare"] = copy.deepcopy(cells["u_out0"])
    cells["u_spare"]["connections"]["Y"] = [998]
    text = write(tmp_path, d)
    assert "Xu_spare nc_u_spare_Y q_0 " in text


def test_unconnected_output_gets_its_own_net(tmp_path):
    d = design()
    del d["modules"]["ctrl"]["cells"]["$ff3"]["connections"]["Q"]
    d["modules"]["ctrl"]["cells"]["u_out3"]["connections"]["A"] = [d["modules"]["ctrl"]["netnames"]["q"]["bits"][2]]
    d["modules"]["ctrl"]["cells"]["u_out11"]["connections"]["A"] = [d["modules"]["ctrl"]["netnames"]["q"]["bits"][2]]
    text = write(tmp_path, d)
    assert " nc_c4_Q CLK D[3] " in text
