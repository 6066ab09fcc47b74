# Isolated-body follower, photodiode and bias sweep at schematic level
import concurrent.futures
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import spicebench as sb  # noqa: E402

from sweep_sizer import decks  # noqa: E402

# follower W, L, photodiode width, height (um), ibias (uA)
GRID = [(0.84, length, side, side, ibias) for length in (0.35, 0.5, 1.0) for side in (3.0, 4.8)
        for ibias in (0.7, 0.9, 1.2)]
EXTRA = [(0.96, 0.5, 4.8, 4.8, 0.9), (0.84, 0.5, 4.8, 4.8, 0.8),
         (0.84, 0.5, 4.82, 6.3, 0.7), (0.84, 0.5, 4.82, 6.3, 0.8), (0.84, 0.5, 4.82, 6.3, 0.9)]
SETTLE_CORNERS = ["ff_hot", "ss_hot"]
SUPPLY_CORNERS = ["ff_hot", "sf_cold"]
NODE_BENCH = sb.ROOT / "benches" / "pd_node.sp"


def node_run(build, folder):
    corner = decks.corners()["tt"]
    text = decks.deck_text(NODE_BENCH, corner, decks.schematic_cells(build), {}, build)
    out = decks.run(text, folder, "pd_node")
    return sb.values(out, ["pd_capacitance_ff", "pd_conversion_gain", "col_conversion_gain"])


def bench_run(build, folder, bench, corner, trim):
    figures, _ = decks.run_bench(bench, decks.corners()[corner], folder, decks.schematic_cells(build),
                                 {"trim": trim}, build)
    return figures


def main():
    jobs = int(os.environ.get("JOBS", "5"))
    work = sb.workdir("isolated_body_sweep")
    points = GRID + EXTRA
    futures = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        for point in points:
            width, length, pd_width, pd_height, ibias = point
            name = f"w{width}_l{length}_pd{pd_width}x{pd_height}_i{ibias}"
            overrides = {"follower_w": width, "follower_l": length, "photodiode_width": pd_width,
                         "photodiode_height": pd_height, "ibias": ibias}
            build = work / name
            sb.render(None, overrides, build)
            twin = work / f"{name}_twin"
            sb.render(None, dict(overrides, follower_w=round(width / 2, 3)), twin)

            # Queue the benches of the point and its halved twin
            for corner in SETTLE_CORNERS:
                futures[(point, "settle", corner)] = pool.submit(bench_run, build, build / f"settle_{corner}",
                                                                 "settle", corner, 0)
                futures[(point, "twin", corner)] = pool.submit(bench_run, twin, twin / f"settle_{corner}",
                                                               "settle", corner, 0)
            futures[(point, "transfer")] = pool.submit(bench_run, build, build / "transfer", "transfer", "ss_cold", 0.5)
            for corner in SUPPLY_CORNERS:
                futures[(point, "supply", corner)] = pool.submit(bench_run, build, build / f"supply_{corner}",
                                                                 "supply", corner, 1)
            futures[(point, "node")] = pool.submit(node_run, build, build / "node")
        print(f"running {len(futures)} bench runs on {len(points)} points, {jobs} at once", flush=True)
        done = 0
        for future in concurrent.futures.as_completed(futures.values()):
            future.result()
            done += 1
            if done % 20 == 0:
                print(f"  {done} of {len(futures)} runs done", flush=True)
    results = {key: future.result() for key, future in futures.items()}

    # Tabulate each point at its worst settling corner
    rows = []
    for point in points:
        width, length, pd_width, pd_height, ibias = point
        worst = max(SETTLE_CORNERS, key=lambda corner: results[(point, "settle", corner)]["settle_time"])
        settle = results[(point, "settle", worst)]["settle_time"]
        twin = results[(point, "twin", worst)]["settle_time"]
        transfer = results[(point, "transfer")]
        supply = max(results[(point, "supply", corner)]["column_current"] for corner in SUPPLY_CORNERS)
        node = results[(point, "node")]
        rows.append([f"{width:g}/{length:g}", f"{pd_width:g} x {pd_height:g}", f"{ibias:g}", f"{transfer['swing']:.3f}",
                     f"{transfer['sf_gain']:.3f}", worst, f"{settle:.0f}", f"{settle * ibias:.0f}",
                     f"{twin:.0f}", f"{twin / settle:.3f}", f"{supply:.2f}", f"{node['pd_capacitance_ff']:.1f}",
                     f"{node['pd_conversion_gain']:.2f}"])
    print(sb.table(["follower W/L um", "photodiode um", "ibias uA", "swing ss_cold V", "least gain V/V",
                    "worst corner", "settling ns", "settling x ibias ns uA", "halved twin ns", "twin ratio",
                    "supply uA", "C_pd fF", "uV/e at pd"], rows))
    sb.cleanup(work)


if __name__ == "__main__":
    sb.run_study(main)
