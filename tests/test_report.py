"""The chain section of the design notes."""

import pytest

from adcgen import chainbench, report

PAGE = f"Design notes\n\nThe chain\n---------\n\n{report.CHAIN_BEGIN}\nold\n{report.CHAIN_END}\n\nRun times\n"


def corner_result(settle):
    result = chainbench.CornerResult("tt")
    result.levels["127c"] = chainbench.Level("127c", 12.70e-6, 127, 0.5)
    result.levels["128c"] = chainbench.Level("128c", 12.80e-6, 128, 0.3)
    result.steps = [chainbench.Step("127c", "128c", 128, 128, [settle] + [10.0] * 7, [1, 1, 1, 1, 1, 1, 1, 3]),
                    chainbench.Step("128c", "127c", 127, 126, [50.0] * 8, [1] * 8)]
    return result


def test_the_section_replaces_only_what_lies_between_its_markers():
    text = report.replace_section(PAGE, [report.CHAIN_BEGIN, "new", report.CHAIN_END])
    assert "old" not in text and "new" in text
    assert text.startswith("Design notes") and text.endswith("Run times\n")


@pytest.mark.parametrize("page", ["no markers\n", PAGE + report.CHAIN_BEGIN + "\n", PAGE.replace(report.CHAIN_END, "")])
def test_a_page_without_one_pair_of_markers_fails(page):
    with pytest.raises(ValueError, match="markers"):
        report.replace_section(page, [])


def test_the_section_gives_levels_carries_and_failed_steps():
    lines = report.chain_section({"tt": corner_result(210.0)}, None, {}, {}, "make chain")
    text = "\n".join(lines)
    assert lines[0] == report.CHAIN_BEGIN and lines[-1] == report.CHAIN_END
    assert "12.800 / 128 / 0.30 close" in text
    assert "127c to 128c  210" in text
    assert "fails (126)" in text


def test_simple_table_pads_to_the_widest_cell():
    lines = report.simple_table(["a", "bb"], [["ccc", "d"]])
    assert lines[0] == "===  =="
    assert lines[3] == "ccc  d"
