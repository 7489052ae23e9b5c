from coqlay.study.bench import printed
from coqlay.study.summary import lines


def test_summary_prints_each_figure_once():
    text = "\n".join(lines())
    names = [line.split(" = ")[0] for line in text.splitlines()]
    assert len(names) == len(set(names))
    figures = printed(text, names)
    assert figures["decap_paper_pf"] == 13.6
    assert figures["response_paper_ns"] == 7.7
    assert figures["vrefh_paper_3u75_v"] == 1.406
    assert abs(figures["pm_nodes_1000pf_deg"] - figures["pm_deck_1000pf_deg"]) < 3
