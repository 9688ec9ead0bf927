import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import strip_specify  # noqa: E402

FLOP = """module dff (Q, CLK, D, RESET_B);
	output Q;
	input CLK, D, RESET_B;
	reg notifier;
	wire delayed_D, delayed_RESET_B, delayed_CLK;

	udp_dff (Q, notifier, delayed_CLK, delayed_D, delayed_RESET_B);

	specify
		ifnone
			(posedge CLK => (Q : D)) = (0.0,0.0);
		$setuphold (posedge CLK, posedge D, 0.0, 0.0, notifier,,, delayed_CLK, delayed_D);
		$setuphold (posedge CLK &&& RESET_B, negedge D, 0.0, 0.0, notifier,,, delayed_CLK, delayed_D);
		$recrem (posedge RESET_B, posedge CLK, 0.0, 0.0, notifier,,, delayed_RESET_B, delayed_CLK);
		$width (posedge CLK, 0.0, 0, notifier);
	endspecify

endmodule

module nand2 (Y, A, B);
	output Y;
	input A, B;
	nand (Y, A, B);
	specify
		(A => Y) = (0.0,0.0);
		(B => Y) = (0.0,0.0);
	endspecify
endmodule
"""


def test_blocks_removed():
    text, count = strip_specify.strip(FLOP)
    assert count == 2
    assert "specify" not in text
    assert "ifnone" not in text
    assert "$setuphold" not in text
    assert "nand (Y, A, B);" in text


def test_delayed_nets_linked_once():
    text, _ = strip_specify.strip(FLOP)
    links = [line.strip() for line in text.splitlines() if line.strip().startswith("assign")]
    assert links == [
        "assign delayed_CLK = CLK;",
        "assign delayed_D = D;",
        "assign delayed_RESET_B = RESET_B;",
    ]


def test_conflicting_links_rejected():
    text = FLOP.replace("negedge D, 0.0, 0.0, notifier,,, delayed_CLK, delayed_D",
                        "negedge D, 0.0, 0.0, notifier,,, delayed_CLK, delayed_RESET_B")
    with pytest.raises(strip_specify.StripError, match="delayed_RESET_B"):
        strip_specify.strip(text)


def test_unmatched_block_rejected():
    with pytest.raises(strip_specify.StripError):
        strip_specify.strip(FLOP.replace("\tendspecify\n", "", 1))
    with pytest.raises(strip_specify.StripError):
        strip_specify.strip(FLOP + "\tspecify\n")


def test_file_without_blocks_fails(tmp_path):
    source = tmp_path / "plain.v"
    source.write_text("module buf1 (Y, A);\n\toutput Y;\n\tinput A;\n\tbuf (Y, A);\nendmodule\n")
    assert strip_specify.main([str(source), "-o", str(tmp_path / "out.v")]) == 1
    assert not (tmp_path / "out.v").exists()
