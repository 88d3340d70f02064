import pytest

from model import lane_map

GOOD = "// comment\nlocalparam int EDGE_AFTER [2] = '{3, 2};\nlocalparam int EDGE_WORD_LEAD = 2;\n"


def write(tmp_path, text):
    path = tmp_path / "lane_map.svh"
    path.write_text(text)
    return path


def test_reads_the_table(tmp_path):
    assert lane_map.read(write(tmp_path, GOOD)) == lane_map.LaneMap((3, 2), 2)


def test_reads_the_project_table():
    table = lane_map.read()
    assert len(table.edge_after) == 2 and 0 <= table.lead < 16


@pytest.mark.parametrize("text", [
    "",
    "localparam int EDGE_WORD_LEAD = 1;\n",
    "localparam int EDGE_AFTER [2] = '{1, 0};\n",
    "localparam int EDGE_AFTER [2] = '{1, 0, 2};\nlocalparam int EDGE_WORD_LEAD = 1;\n",
    "localparam int EDGE_AFTER [2] = '{1, x};\nlocalparam int EDGE_WORD_LEAD = 1;\n",
    "localparam int EDGE_AFTER [2] = '{1, 8};\nlocalparam int EDGE_WORD_LEAD = 1;\n",
    "localparam int EDGE_AFTER [2] = '{2, 2};\nlocalparam int EDGE_WORD_LEAD = 1;\n",
    "localparam int EDGE_AFTER [2] = '{1, 0};\nlocalparam int EDGE_WORD_LEAD = ONE;\n",
    "localparam int EDGE_AFTER [2] = '{1, 0};\nlocalparam int EDGE_WORD_LEAD = 16;\n",
    "// localparam int EDGE_AFTER [2] = '{1, 0};\nlocalparam int EDGE_WORD_LEAD = 1;\n",
    GOOD + GOOD,
])
def test_garbled_table_fails(tmp_path, text):
    with pytest.raises(lane_map.LaneMapError):
        lane_map.read(write(tmp_path, text))


def test_missing_file_fails(tmp_path):
    with pytest.raises(lane_map.LaneMapError):
        lane_map.read(tmp_path / "absent.svh")


def test_scalar_include_carries_the_table(tmp_path):
    path = lane_map.write_scalar_include(tmp_path, write(tmp_path, GOOD))
    text = path.read_text()
    assert "EDGE_AFTER_0 = 3;" in text and "EDGE_AFTER_1 = 2;" in text and "EDGE_WORD_LEAD = 2;" in text


def test_gains_are_read_by_name(tmp_path):
    gains = lane_map.gains()
    assert gains["KP_RESET"] == 32 and gains["KI_RESET"] == 32 and gains["PHASE_FRACTION"] == 8
    path = tmp_path / "gains.svh"
    path.write_text("localparam int PHASE_FRACTION = 8;\n")
    with pytest.raises(lane_map.LaneMapError):
        lane_map.gains(path)
    path.write_text("localparam int PHASE_FRACTION = eight;\n")
    with pytest.raises(lane_map.LaneMapError):
        lane_map.localparams(path)
