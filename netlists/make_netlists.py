"""Types out column.spice (rows, bias blocks, read-out, estimated wire loads) and macro.spice (column and logic)."""

from pathlib import Path

ROWS = range(16)

# estimated wire loads: 0.2 fF/um of Metal2 over the lengths of the floor plan
WIRES = {"RBL": "20f", "RBLR": "8f", "WBL": "10f", "WBLB": "10f", "RWLH": "12f", "RWLREF": "6f", "OUTP": "8f",
         "OUTN": "8f", "INT": "10f", "VREF": "10f", "VR": "10f", "VRST": "10f", "VDMP": "10f", "VBP": "6f", "VBN": "6f", "CMPCLK": "6f",
         **{f"RWL{row}": "4f" for row in ROWS}, **{f"WWL{row}": "4f" for row in ROWS}}


def netlist():
    enables = " ".join(f"EN{row}" for row in reversed(ROWS))
    wordlines = " ".join(f"WWL{row}" for row in reversed(ROWS))
    lines = ["* column netlist, typed out by make_netlists.py",
             "",
             f".subckt column IREF {enables} {wordlines} WBL WBLB TRIM3 TRIM2 TRIM1 TRIM0 CHG DIS RST CMPCLK CMP VDDA VDD VSS",
             "",
             "* bias and wordline level",
             "xbias IREF RWLREF RWLH VDDA VSS rwl_bias",
             "xmirror_bias RWLREF VBP VBN VDDA VSS mirror_bias",
             "xvr VR VRST VDMP VDDA VSS vr_ref",
             "",
             "* rows"]
    lines += [f"xdriver{row} EN{row} RWLH RWL{row} VDD VSS rwl_driver" for row in ROWS]
    lines += [f"xcell{row} WWL{row} WBL WBLB RWL{row} RBL VDD VSS cim_cell" for row in ROWS]
    lines += ["",
              "* reference, read-out and conversion",
              "xref RWLH RBLR RBL VDDA VSS ref_bank",
              "xtrim TRIM3 TRIM2 TRIM1 TRIM0 VBP TG3 TG2 TG1 TG0 VDDA VSS trim_switch",
              "xcore RBL RBLR OUTP OUTN VBP VBN TG3 TG2 TG1 TG0 VDDA VSS mirror_core",
              "xint OUTP OUTN CHG DIS RST VRST VDMP INT VREF VDDA VSS integrator",
              "xcmp INT VREF CMPCLK CMP VDDA VSS comparator",
              "",
              "* estimated wire loads"]
    lines += [f"cw_{net.lower()} {net} VSS {value}" for net, value in WIRES.items()]
    return "\n".join(lines + ["", ".ends column", ""])


# logic ports, in the order of tally_ctrl's declaration; vectors most significant bit first
LOGIC_INPUTS = ["clk", "rst_n", "start", "cmp", "wen", "wdata", *(f"waddr{bit}" for bit in (3, 2, 1, 0)),
                *(f"trim{bit}" for bit in (3, 2, 1, 0)), *(f"act{row}" for row in reversed(ROWS))]
LOGIC_OUTPUTS = [*(f"rwl_en{row}" for row in reversed(ROWS)), *(f"wwl{row}" for row in reversed(ROWS)), "wbl", "wblb",
                 "chg", "dis", "rst_int", *(f"trim_q{bit}" for bit in (3, 2, 1, 0)), *(f"count{bit}" for bit in range(6, -1, -1)),
                 "valid", "ovf", "busy", "cmp_hold"]

# where each logic output goes, and the kit inverter that drives it there (the bridge carries its complement)
DRIVERS = {**{f"rwl_en{row}": (f"EN{row}", "sg13g2_inv_1") for row in ROWS},
           **{f"wwl{row}": (f"WWL{row}", "sg13g2_inv_1") for row in ROWS},
           "wbl": ("WBL", "sg13g2_inv_2"), "wblb": ("WBLB", "sg13g2_inv_2"), "chg": ("CHG", "sg13g2_inv_1"),
           "dis": ("DIS", "sg13g2_inv_1"), "rst_int": ("RST", "sg13g2_inv_1"),
           **{f"trim_q{bit}": (f"TRIMQ{bit}", "sg13g2_inv_1") for bit in range(4)},
           **{f"count{bit}": (f"COUNT{bit}", "sg13g2_inv_2") for bit in range(7)},
           "valid": ("VALID", "sg13g2_inv_2"), "ovf": ("OVF", "sg13g2_inv_2"), "busy": ("BUSY", "sg13g2_inv_2"),
           "cmp_hold": ("CMP_HOLD", "sg13g2_inv_1")}

PINS = ["VDDA", "VDD", "VSS", "IREF", "CLK", "RST_N", "START", *(f"ACT{row}" for row in reversed(ROWS)), "WEN",
        *(f"WADDR{bit}" for bit in (3, 2, 1, 0)), "WDATA", *(f"TRIM{bit}" for bit in (3, 2, 1, 0)),
        *(f"COUNT{bit}" for bit in range(6, -1, -1)), "VALID", "OVF", "BUSY"]


def macro():
    pin_of = {"clk": "CLK", "rst_n": "RST_N", "start": "START", "cmp": "CMP_LOGIC", "wen": "WEN", "wdata": "WDATA",
              **{f"waddr{bit}": f"WADDR{bit}" for bit in range(4)}, **{f"trim{bit}": f"TRIM{bit}" for bit in range(4)},
              **{f"act{row}": f"ACT{row}" for row in ROWS}}
    column_ports = ["IREF", *(f"EN{row}" for row in reversed(ROWS)), *(f"WWL{row}" for row in reversed(ROWS)), "WBL",
                    "WBLB", "TRIMQ3", "TRIMQ2", "TRIMQ1", "TRIMQ0", "CHG", "DIS", "RST", "CMPCLK", "CMP", "VDDA", "VDD", "VSS"]
    lines = ["* column-tally macro, typed out by make_netlists.py",
             "",
             ".include column.spice",
             "",
             f".subckt column_tally {' '.join(PINS)}",
             "",
             "* analog column",
             f"xcol {' '.join(column_ports)} column",
             "",
             "* comparator clock, held high (the latch in reset) outside the count",
             "xclock CMPCLK CLK CMP_HOLD VDD VSS sg13g2_or2_1",
             "",
             "* the comparator's way into the logic",
             "xcompare CMP_LOGIC CMP VDD VSS sg13g2_inv_1",
             "",
             "* tally_ctrl, simulated by Icarus, with delays set here: 100 ps into the logic, 1 ns from clock to its outputs",
             f"alogic_in [{' '.join(pin_of[name] for name in LOGIC_INPUTS)}] [{' '.join('d_' + name for name in LOGIC_INPUTS)}] tally_in",
             f"alogic [{' '.join(('~d_' if name == 'cmp' else 'd_') + name for name in LOGIC_INPUTS)}] [{' '.join('~q_' + name for name in LOGIC_OUTPUTS)}] null tally_logic",
             f"alogic_out [{' '.join('q_' + name for name in LOGIC_OUTPUTS)}] [{' '.join('a_' + name for name in LOGIC_OUTPUTS)}] tally_out",
             ".model tally_in adc_bridge in_low={vdd_dig/2} in_high={vdd_dig/2} rise_delay=100p fall_delay=100p",
             ".model tally_out dac_bridge out_low=0 out_high={vdd_dig} out_undef={vdd_dig/2} t_rise=50p t_fall=50p",
             '.model tally_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/tally_ctrl.vvp"] delay=1n',
             "",
             "* each logic output reaches its block or pin through a kit cell"]
    lines += [f"xdrive_{name} {node} a_{name} VDD VSS {cell}" for name, (node, cell) in DRIVERS.items()]
    return "\n".join(lines + ["", ".ends column_tally", ""])


if __name__ == "__main__":
    for name, text in (("column.spice", netlist()), ("macro.spice", macro())):
        target = Path(__file__).with_name(name)
        target.write_text(text)
        print(f"wrote {target}")
