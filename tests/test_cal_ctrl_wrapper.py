import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DESIGN = (ROOT / "rtl" / "cal_ctrl.sv").read_text()
WRAPPER = (ROOT / "spice" / "cal_ctrl.spice").read_text()


def module_ports(text):
    """Inputs and outputs of cal_ctrl in declaration order, buses split into bits, MSB first."""
    header = re.search(r"module\s+cal_ctrl\b.*?\)\s*\((.*?)\);", text, re.DOTALL)
    if not header:
        raise ValueError("no port list for cal_ctrl")
    ports = {"input": [], "output": []}
    for declaration in header[1].split(","):
        declaration = re.sub(r"//.*", "", declaration).strip()
        match = re.fullmatch(r"(input|output)\s+logic\s*(?:\[(\d+):(\d+)\])?\s*(\w+)", declaration)
        if not match:
            raise ValueError(f"unread port declaration {declaration!r}")
        direction, high, low, name = match.groups()
        if high is None:
            ports[direction].append(name)
        else:
            step = -1 if int(high) >= int(low) else 1
            ports[direction] += [f"{name}{bit}" for bit in range(int(high), int(low) + step, step)]
    if not ports["input"] or not ports["output"]:
        raise ValueError("cal_ctrl has no inputs or no outputs")
    return ports["input"], ports["output"]


def instance_vectors(text, name):
    """The bracketed node lists of one XSPICE instance line, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    line = re.search(rf"^{name}\s+(.*)$", joined, re.MULTILINE)
    if not line:
        raise ValueError(f"no instance {name}")
    return [group.split() for group in re.findall(r"\[([^\]]*)\]", line[1])]


def wrapper_problems(design, wrapper):
    inputs, outputs = module_ports(design)
    problems = []

    pins = re.search(r"^\.subckt\s+cal_ctrl\s+(.*)$", wrapper, re.MULTILINE)
    if not pins:
        raise ValueError("no cal_ctrl subcircuit")
    if pins[1].split() != inputs + outputs + ["vdd", "vss"]:
        problems.append("subcircuit pins")

    bridge_in = instance_vectors(wrapper, "ain")
    core = instance_vectors(wrapper, "acore")
    bridge_out = instance_vectors(wrapper, "aout")
    if bridge_in != [inputs, [f"d{name}" for name in inputs]]:
        problems.append("input bridge")
    if core != [[f"d{name}" for name in inputs], [f"d{name}" for name in outputs]]:
        problems.append("d_cosim vectors")
    if bridge_out[:1] != [[f"d{name}" for name in outputs]]:
        problems.append("output bridge")
    return problems


def test_ports_of_the_design_in_order():
    inputs, outputs = module_ports(DESIGN)
    assert inputs == ["clk", "rst_n", "cmp", "settled"]
    assert outputs == ["code4", "code3", "code2", "code1", "code0", "inj", "cmp_rst", "cmp_clk",
                       "done", "fail"]


def test_wrapper_follows_the_port_order():
    assert wrapper_problems(DESIGN, WRAPPER) == []


def test_swapped_inputs_are_caught():
    swapped = WRAPPER.replace("[dclk drst_n dcmp dsettled] [", "[dclk drst_n dsettled dcmp] [")
    assert swapped != WRAPPER
    assert wrapper_problems(DESIGN, swapped) == ["d_cosim vectors"]
    moved = WRAPPER.replace("cal_ctrl clk rst_n cmp settled code4", "cal_ctrl clk rst_n settled cmp code4")
    assert moved != WRAPPER
    assert wrapper_problems(DESIGN, moved) == ["subcircuit pins"]


def test_input_left_out_of_the_bridge_is_caught():
    dropped = WRAPPER.replace("[clk rst_n cmp settled] [dclk drst_n dcmp dsettled]",
                              "[clk rst_n cmp] [dclk drst_n dcmp]")
    assert dropped != WRAPPER
    assert "input bridge" in wrapper_problems(DESIGN, dropped)


def test_missing_or_garbled_sources_fail():
    with pytest.raises(ValueError):
        wrapper_problems("module other (input logic a);\nendmodule\n", WRAPPER)
    with pytest.raises(ValueError):
        wrapper_problems(DESIGN.replace("input  logic       settled", "input  settled"), WRAPPER)
    with pytest.raises(ValueError):
        wrapper_problems(DESIGN, WRAPPER.replace("acore ", "bcore "))
