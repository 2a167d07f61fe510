# ============================================================================
# test_soa.py   Device-limit counting of the switch_soa bench
# ============================================================================

import pytest

from donestep import soa

SCHEMATIC = """
.subckt sampling_switch VDD VSS VINP VINN BPP0 BPN0
Xswitch_p0   BPP0  gate_p VINP VSS sg13_lv_nmos w=0.15u l=0.13u $ main switch
Xswitch_n0   BPN0  gate_n VINN VSS sg13_lv_nmos w=0.15u l=0.13u
Xboot_pass_p gate_p pass  top  top sg13_lv_pmos w=1.5u l=0.13u
Xboot_input  bottom gate_p VINP
+            bottom sg13_lv_nmos w=1u l=0.13u
.ends sampling_switch
"""

EXTRACTED = """
.subckt sampling_switch VDD VSS VINP VINN BPP0 BPN0
X0 VINN gate_n BPN0 VSS sg13_lv_nmos ad=1p w=0.15u l=0.13u
X1 bottom gate_p VINP bottom sg13_lv_nmos w=1u l=0.13u
X2 BPP0 gate_p VINP VSS sg13_lv_nmos w=0.15u l=0.13u
.ends sampling_switch
"""

START = "OSDI(debug) n.xdac.x1.nsg13_lv_nmos: PSP103VA: Vgs=-200.1 has exceeded Vgs_max=1.6\n" \
        "Initial Transient Solution\n"


def line(device, quantity="Vgb", value="2.31"):
    return f"OSDI(debug) n.xswitch.{device}.nsg13_lv_nmos: PSP103VA: {quantity}={value} has exceeded {quantity}_max=1.6\n"


def test_switches_found_by_their_nets():
    assert soa.main_switches(soa.subckt_devices(SCHEMATIC, "sampling_switch")) == {"xswitch_p0", "xswitch_n0"}
    assert soa.main_switches(soa.subckt_devices(EXTRACTED, "sampling_switch")) == {"x0", "x2"}


def test_known_answer_on_the_extraction():
    switches = soa.main_switches(soa.subckt_devices(EXTRACTED, "sampling_switch"))
    log = START + line("x2") + line("x2", value="2.40") + line("x0") + line("x1") + line("x2", "Vgs")
    assert soa.judge(soa.exceeded(log), "xswitch", switches) == (2, 2)


def test_lines_before_the_solution_are_not_counted():
    switches = {"xswitch_p0"}
    assert soa.judge(soa.exceeded(START), "xswitch", switches) == (0, 0)


def test_order_of_lines_does_not_matter():
    switches = {"xswitch_p0", "xswitch_n0"}
    lines = [line("xswitch_p0"), line("xboot_input"), line("xswitch_n0", "Vds")]
    forward = soa.judge(soa.exceeded(START + "".join(lines)), "xswitch", switches)
    backward = soa.judge(soa.exceeded(START + "".join(reversed(lines))), "xswitch", switches)
    assert forward == backward == (1, 2)


def test_other_instance_is_never_waived():
    log = START + "OSDI(debug) n.xdac.xswitch_p0.nsg13_lv_nmos: PSP103VA: Vgb=2.3 has exceeded Vgb_max=1.6\n"
    assert soa.judge(soa.exceeded(log), "xswitch", {"xswitch_p0"}) == (0, 1)


def test_missing_or_garbled_input_fails():
    with pytest.raises(soa.SoaError):
        soa.exceeded("no solution here\n" + line("x2"))
    with pytest.raises(soa.SoaError):
        soa.exceeded(START + "x2 Vgb has exceeded somewhere\n")
    with pytest.raises(soa.SoaError):
        soa.subckt_devices(SCHEMATIC, "cdac")
    with pytest.raises(soa.SoaError):
        soa.subckt_devices(".subckt sampling_switch A\nX1 A\n.ends\n", "sampling_switch")
