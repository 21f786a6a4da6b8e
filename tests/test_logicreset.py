import pytest

from regstrobe import logicreset

TINY = """`timescale 1ns/1ps
module tiny (
  input  logic       clk,
  input  logic       rst_n,
  output logic [1:0] count,
  output logic       spare
);
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) count <= '0;
    else count <= count + 2'd1;
  assign spare = SPARE;
endmodule
"""

TINY_BENCH = """`timescale 1ns/1ps
module tiny_bench;
  logic clk = 1'b0;
  logic rst_n;
  logic [1:0] count;
  logic spare;
  tiny dut (.*);
  always #10 clk = !clk;
  initial #1 rst_n = 1'b0;
  initial begin
    #100;
    $display("outputs 2");
    $display("output count 2 %b", count);
    $display("output spare 1 %b", spare);
    $display("outputs end");
    $finish;
  end
endmodule
"""

GOOD = "outputs 2\noutput count 2 00\noutput spare 1 x\noutputs end\n"


def tiny(folder, spare):
    design = folder / "tiny.sv"
    design.write_text(TINY.replace("SPARE", spare))
    bench = folder / "tiny_bench.sv"
    bench.write_text(TINY_BENCH)
    return dict(bench=bench, sources=[design], design=design)


def test_design_outputs_known_in_reset(tmp_path):
    assert logicreset.unknown_outputs(tmp_path) == 0
    values = logicreset.parse((tmp_path / "run.log").read_text(), logicreset.declared_outputs())
    assert values["dtc_load"] == "1000"
    assert values["div_p"] == "0000" and values["div_e"] == "1"
    assert values["bus_rdata"] == "00000010"
    assert values["lock"] == values["cp_en"] == values["lor"] == "0"


@pytest.mark.parametrize("spare, unknown", [("1'b0", 0), ("1'bx", 1), ("1'bz", 1), ("count[0] ^ 1'bx", 1)])
def test_planted_unknown_counted(tmp_path, spare, unknown):
    assert logicreset.unknown_outputs(tmp_path, **tiny(tmp_path, spare)) == unknown


def test_declared_outputs_of_the_design():
    outputs = logicreset.declared_outputs()
    assert outputs["bus_rdata"] == 8 and outputs["dtc_code"] == 7 and outputs["lock"] == 1
    assert len(outputs) == 20 and sum(outputs.values()) == 46


def test_parse_reads_a_good_printout():
    assert logicreset.parse(GOOD, {"count": 2, "spare": 1}) == {"count": "00", "spare": "x"}
    assert logicreset.unknown_bits({"count": "0z", "spare": "x"}) == 2


@pytest.mark.parametrize("text", [
    "",
    GOOD.replace("outputs end\n", ""),
    GOOD.replace("outputs 2", "outputs 3"),
    GOOD.replace("count 2 00", "count 2 0"),
    GOOD.replace("count 2 00", "count 2 0?"),
    GOOD.replace("spare 1 x", "spare 1"),
    GOOD.replace("output spare 1 x\n", "output count 2 00\n"),
    GOOD.replace("spare", "other"),
    GOOD.replace("count 2 00", "count 1 0"),
])
def test_parse_refuses_a_garbled_printout(text):
    with pytest.raises(logicreset.ResetTestError):
        logicreset.parse(text, {"count": 2, "spare": 1})


def test_failed_compile_raises(tmp_path):
    files = tiny(tmp_path, "1'b0 +")
    with pytest.raises(logicreset.ResetTestError):
        logicreset.unknown_outputs(tmp_path, **files)


def test_missing_tool_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(logicreset.ResetTestError):
        logicreset.unknown_outputs(tmp_path)
