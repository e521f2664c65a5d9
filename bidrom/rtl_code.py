# -----------------------------------------------------------------------------
# rtl_code.py  Writes the ROM code as a SystemVerilog lookup
# -----------------------------------------------------------------------------
import sys
from pathlib import Path

from bidrom import rom

DEFAULT_PATH = Path(__file__).resolve().parent.parent / "rtl" / "bidrom_code.sv"
RULE = "// " + "-" * 77


def render(words):
    lines = [
        RULE,
        "// bidrom_code.sv  ROM code of the SystemVerilog view",
        RULE,
        "// Generated from rom/code.hex by `python3 -m bidrom.rtl_code`. Do not edit.",
        "module bidrom_code (",
        "    input  logic [3:0]  a,",
        "    output logic [15:0] word",
        ");",
        "",
        "  always_comb begin",
        "    case (a)",
    ]
    lines += [f"      4'd{row:<2}: word = 16'h{word:04X};" for row, word in enumerate(words)]
    lines += [
        "      default: word = 'x;",
        "    endcase",
        "  end",
        "",
        "endmodule",
    ]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else DEFAULT_PATH
    target.write_text(render(rom.load()))
