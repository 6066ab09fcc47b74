# Isolated-body follower, photodiode and bias sweep at schematic level
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sweep_sizer import decks, measures, study  # noqa: E402

# follower W, L, photodiode width, height (um), ibias (uA)
GRID = [(0.84, length, side, side, ibias) for length in (0.35, 0.5, 1.0) for side in (3.0, 4.8)
        for ibias in (0.7, 0.9, 1.2)]
EXTRA = [(0.96, 0.5, 4.8, 4.8, 0.9), (0.84, 0.5, 4.8, 4.8, 0.8),
         (0.84, 0.5, 4.82, 6.3, 0.7), (0.84, 0.5, 4.82, 6.3, 0.8), (0.84, 0.5, 4.82, 6.3, 0.9)]
SETTLE_CORNERS = ["ff_hot", "ss_hot"]
SUPPLY_CORNERS = ["ff_hot", "sf_cold"]
NODE_BENCH = study.ROOT / "benches" / "pd_node.sp"
NODE_FIGURES = ["pd_capacitance_ff", "pd_conversion_gain", "col_conversion_gain"]


def bench_job(build, folder, bench, corner, trim):
    """One bench run at a corner of the specification as a (text, folder, name) job."""
    text = decks.deck_text(bench, decks.corners()[corner], decks.schematic_cells(build), {"trim": trim}, build)
    return text, folder, bench


def node_job(build, folder):
    """The pd node bench at tt as a (text, folder, name) job."""
    text = decks.deck_text(NODE_BENCH, decks.corners()["tt"], decks.schematic_cells(build), {}, build)
    return text, folder, "pd_node"


def main():
    work = study.workdir("isolated_body_sweep")
    points = GRID + EXTRA
    jobs, keys = [], []
    for point in points:
        width, length, pd_width, pd_height, ibias = point
        name = f"w{width}_l{length}_pd{pd_width}x{pd_height}_i{ibias}"
        overrides = {"follower_w": width, "follower_l": length, "photodiode_width": pd_width,
                     "photodiode_height": pd_height, "ibias": ibias}
        build = work / name
        study.render(overrides, build)
        twin = work / f"{name}_twin"
        study.render(dict(overrides, follower_w=round(width / 2, 3)), twin)

        # Queue the benches of the point and its halved twin
        for corner in SETTLE_CORNERS:
            jobs.append(bench_job(build, build / f"settle_{corner}", "settle", corner, 0))
            keys.append((point, "settle", corner))
            jobs.append(bench_job(twin, twin / f"settle_{corner}", "settle", corner, 0))
            keys.append((point, "twin", corner))
        jobs.append(bench_job(build, build / "transfer", "transfer", "ss_cold", 0.5))
        keys.append((point, "transfer"))
        for corner in SUPPLY_CORNERS:
            jobs.append(bench_job(build, build / f"supply_{corner}", "supply", corner, 1))
            keys.append((point, "supply", corner))
        jobs.append(node_job(build, build / "node"))
        keys.append((point, "node"))
    print(f"running {len(jobs)} bench runs on {len(points)} points, {decks.workers()} at once", flush=True)
    outs = decks.run_many(jobs)

    # Measure every run
    results = {}
    for key, (_, folder, bench), out in zip(keys, jobs, outs):
        if bench == "pd_node":
            results[key] = measures.printed_figures(out, NODE_FIGURES)
        else:
            results[key] = measures.BENCHES[bench](folder)

    # Tabulate each point at its worst settling corner
    rows = []
    for point in points:
        width, length, pd_width, pd_height, ibias = point
        worst, settle = measures.worst_of(
            {corner: results[(point, "settle", corner)]["settle_time"] for corner in SETTLE_CORNERS}, "max")
        twin = results[(point, "twin", worst)]["settle_time"]
        transfer = results[(point, "transfer")]
        _, supply = measures.worst_of(
            {corner: results[(point, "supply", corner)]["column_current"] for corner in SUPPLY_CORNERS}, "max")
        node = results[(point, "node")]
        rows.append([f"{width:g}/{length:g}", f"{pd_width:g} x {pd_height:g}", f"{ibias:g}", f"{transfer['swing']:.3f}",
                     f"{transfer['sf_gain']:.3f}", worst, f"{settle:.0f}", f"{settle * ibias:.0f}",
                     f"{twin:.0f}", f"{twin / settle:.3f}", f"{supply:.2f}", f"{node['pd_capacitance_ff']:.1f}",
                     f"{node['pd_conversion_gain']:.2f}"])
    print(study.table(["follower W/L um", "photodiode um", "ibias uA", "swing ss_cold V", "least gain V/V",
                       "worst corner", "settling ns", "settling x ibias ns uA", "halved twin ns", "twin ratio",
                       "supply uA", "C_pd fF", "uV/e at pd"], rows))
    study.cleanup(work)


if __name__ == "__main__":
    study.run_study(main)
