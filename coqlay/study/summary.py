"""Print every recomputed figure of the hand analysis as name = value lines."""

import sys
from pathlib import Path

from . import decap, efficiency, loop, quiescent, sense

VALUES = Path(__file__).resolve().parents[2] / "tests" / "fixtures" / "midrail_reg_values.csv"

# the plan's working point: amplifiers of 0.3 mS and 2 MOhm, followers of 4 mS, 36 pF holds
AMP, RO, FOLLOWER = (0.3e-3, 0.3e-3), (2e6, 2e6), (4e-3, 4e-3)
FOLLOW, HOLD = (5.9e-12, 10e-12), (36e-12, 36e-12)


def lines():
    out = []

    def put(name, value, digits=4):
        out.append(f"{name} = {value:.{digits}g}")

    # decap
    case = decap.paper_case()
    put("decap_paper_pf", case["decap_pf"], 3)
    put("response_paper_ns", case["response_ns"], 2)
    low, where = decap.least_decap(VALUES)
    print(f"# cap-low decap {low * 1e12:.2f} pF at {where}", file=sys.stderr)
    ours = decap.coqlay_case(low, sum(FOLLOWER))
    put("decap_cap_low_pf", low * 1e12)
    put("bandwidth_cap_low_mhz", ours["bandwidth_mhz"])
    put("needed_gm_ms", ours["needed_gm_ms"])
    put("output_pole_cap_low_mhz", ours["output_pole_mhz"])

    # loop
    for extra in (0.0, 100e-12, 1e-9):
        model = loop.Loop(AMP, RO, FOLLOWER, FOLLOW, HOLD, low + extra)
        tag = f"{extra * 1e12:.0f}pf"
        fc, pm = model.crossing()
        put(f"pm_nodes_{tag}_deg", pm)
        put(f"pm_branches_{tag}_deg", model.crossing("branches")[1])
        put(f"pm_deck_{tag}_deg", loop.simulate(model)[1])
        put(f"fc_nodes_{tag}_mhz", fc / 1e6)
    held = loop.Loop(AMP, RO, FOLLOWER, FOLLOW, HOLD, low)
    put("zero_over_printed", loop.branch_zero(held.gate_pole(0), held.gate_pole(1))
        / loop.printed_zero(held.gate_pole(0), held.gate_pole(1)), 6)
    fed = loop.Loop(AMP, RO, FOLLOWER, tuple(f + h for f, h in zip(FOLLOW, HOLD)), (0.0, 0.0), low)
    put("z_peak_held_ohm", loop.peak_impedance(held)[0])
    put("z_peak_vint_to_gate_ohm", loop.peak_impedance(fed)[0])
    put("gate_slew_v_per_us", loop.slew_rate(0.5e-3, held.gate_capacitance(0)) / 1e6)

    # efficiency
    paper = efficiency.paper_case()
    put("eta_22ma_pct", 100 * paper["eta_at_22ma"])
    put("top_for_80pct_ma", paper["top_ma"])
    put("mean_for_80pct_share", paper["share_of_22ma"], 3)
    put("eta_deck_80_pct", 100 * efficiency.simulate(1.8, paper["top_ma"] / 1e3, paper["bottom_ma"] / 1e3)[0])

    # sense
    refs = sense.paper_references()
    put("vrefh_paper_3u75_v", refs["vrefh"])
    put("vrefh_paper_3u5_v", refs["vrefh_printed_current"])
    put("vrefh_coqlay_v", sense.reference(sense.CENTRE, sense.CINT, sense.T_INT))
    side = sense.cint_side()
    put("cint_side_um", side)
    for level, (value, change) in sense.cint_corners(side).items():
        put(f"cint_{level}_ff", value * 1e15)
        put(f"cint_{level}_change_pct", 100 * change, 3)

    # quiescent
    put("iq_class_ab_3mv_ratio", quiescent.class_ab_iq(260e-6, 20e-6, 0.3e-3, 0.3e-3, 3e-3) / 260e-6)
    put("iq_fallback_35db_3mv_ratio", quiescent.fallback_iq(260e-6, 56.2, 3e-3, 1.3, 27) / 260e-6)
    currents = quiescent.generator_currents()
    table = quiescent.budget(currents)
    for corner, temp in sorted(currents):
        put(f"generator_{corner}_{temp}_ua".replace("-", "m"), currents[(corner, temp)] * 1e6)
    put("generator_spread", max(currents.values()) / min(currents.values()))
    place, total = quiescent.worst(table)
    put("budget_total_worst_ua", total * 1e6)
    place, least = quiescent.worst(table, "output stage", min)
    put("output_stage_least_ua", least * 1e6)
    print(f"# largest total at {quiescent.worst(table)[0]}, least output stage at {place}", file=sys.stderr)
    return out


if __name__ == "__main__":
    print("\n".join(lines()))
