"""Writes the regular netlists column.spice and sram16x16.spice."""
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROWS = 16
BITS = 16

NOTICE = "* written by cells/gen_arrays.py; edit the script, not this file"


def words(prefix, count):
    return " ".join(f"{prefix}{i}" for i in range(count))


def column():
    lines = [NOTICE,
             f".subckt column {words('WL', ROWS)} PRE_N SPRE_N WRP SNS_N STB D DOUT VDD VDDP VSSA VSS",
             "* row 0 sits next to the periphery, row 15 is the far cell",
             "* cell pull-ups stay on VDD and pull-down sources on VSSA through sleep"]
    lines += [f"XC{row} WL{row} BL BLB VDD VSSA VSS bitcell" for row in range(ROWS)]
    lines += ["",
              "* periphery on the switched supply",
              "XP PRE_N BL BLB VDDP precharge",
              "XW WRP D BL BLB VSS VDDP write_driver",
              "XS SNS_N STB SPRE_N BL BLB S SB VDDP VSS sense_amp",
              "XL S SB STB DOUT VDDP VSS dout_latch",
              ".ends"]
    return "\n".join(lines) + "\n"


def sram16x16():
    ports = f"CLK RDEN WREN SLEEP {words('ADDR', 4)} {words('DIN', BITS)} {words('DOUT', BITS)} VDD VSS"
    lines = [NOTICE, f".subckt sram16x16 {ports}",
             "* sleep control on VDD; every block but the cells and this control runs on the switched VDDP",
             "XSC SLEEP CLK SLP SLPB HOLD AWAKE VDD VSS sleep_control",
             "XPS SLP VDD VDDP VSS periphery_switch"]
    lines += [f"XSW{bit} SLP SLPB VDD VDDP VSSA VSS column_switch" for bit in range(BITS)]
    lines += ["",
              "XCK CLK AWAKE CLKT CLKI CLK_N VDDP VSS clock_buffer",
              "",
              "* input latches, transparent while CLK is low",
              "XLR RDEN CLKI CLK_N RDEN_L VDDP VSS in_latch",
              "XLW WREN CLKI CLK_N WREN_L VDDP VSS in_latch"]
    lines += [f"XLA{i} ADDR{i} CLKI CLK_N A{i} VDDP VSS in_latch" for i in range(4)]
    lines += [f"XLD{i} DIN{i} CLKI CLK_N D{i} VDDP VSS in_latch" for i in range(BITS)]
    lines += ["",
              "XT CLKT RDEN_L WREN_L PRE_N SPRE_N ENWL WRP SNS_N STB VDDP VSS timing",
              f"XDEC A0 A1 A2 A3 ENWL HOLD {words('WL', ROWS)} VDDP VSS row_decoder",
              "",
              "* array; the word-line and bitline wire is in the drawn column's extraction"]
    lines += [f"XCOL{bit} {words('WL', ROWS)} PRE_N SPRE_N WRP SNS_N STB D{bit} DOUT{bit} VDD VDDP VSSA VSS column"
              for bit in range(BITS)]
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def main():
    (HERE / "column.spice").write_text(column())
    (HERE / "sram16x16.spice").write_text(sram16x16())


if __name__ == "__main__":
    main()
