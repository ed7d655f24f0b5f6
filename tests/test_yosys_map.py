import re
import shutil
import subprocess
from pathlib import Path

LIB = Path("build/lib/tt_025C_1v80/sky130_fd_sc_hd__dfxtp_1.lib")

SYNCHRONISER = """\
module sync2 (input clk, input async_in, output sync_out);
    reg first, second;
    always @(posedge clk) begin
        first <= async_in;
        second <= first;
    end
    assign sync_out = second;
endmodule
"""


def test_yosys_maps_a_synchroniser_onto_our_flop(tmp_path):
    assert shutil.which("yosys"), "yosys is not on PATH"
    assert LIB.is_file(), f"{LIB} is missing; run make characterise"
    (tmp_path / "sync2.v").write_text(SYNCHRONISER)
    mapped = tmp_path / "mapped.v"
    script = (f"read_verilog {tmp_path / 'sync2.v'}; synth -top sync2; "
              f"dfflibmap -liberty {LIB.resolve()}; opt_clean; write_verilog -noattr {mapped}")
    process = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True)
    assert process.returncode == 0, process.stderr
    assert "warning" not in (process.stdout + process.stderr).lower()
    cells = re.findall(r"^\s*(\S+)\s+\S+\s*\(", mapped.read_text(), re.MULTILINE)
    assert cells.count("sky130_fd_sc_hd__dfxtp_1") == 2, cells
    assert not [cell for cell in cells if cell.startswith("$")], cells
