# Half-unit LSB of the trim DAC
import argparse
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sweep_sizer import calibrate, decks, measures, runner, sizes, study  # noqa: E402

# The last commit of the 6-bit DAC with whole units on every bit
SIX_BIT_COMMIT = "9957853"
TOP_CORNERS = ("tt", "ss_cold", "ff_hot")
LENGTHS = (5.5, 5.55, 5.6, 5.65, 5.7, 5.75)


def codes_of(bits):
    """Codes 0, 1 and 2, the code below the top and the top code; code 0 comes first."""
    top = calibrate.top_code(bits)
    return (0, 1, 2, top - 1, top)


def deck_text(operating, bits, codes):
    """The tile with its bias line, reset on, the row selected and every column held at vdd - 0.6 V,
    stepped through the codes, all four columns at one code; prints column 0's current at each."""
    lines = [
        "* trim_lsb: column currents at a few trim codes with the column lines held",
        f".include {operating}",
        ".param vdd=1.8",
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        "Ib vdd ibias {ibias}",
        "Vrst rst_n 0 0",
        "Vsel sel_n 0 0",
        "Vpre pre 0 0",
    ]
    lines += study.trim_sources([0] * 4, 0, bits=bits).rstrip("\n").split("\n")
    lines += [f"Vc{c} col{c} 0 {{vdd-0.6}}" for c in range(4)]
    lines += study.tile_instance(bits=bits).rstrip("\n").split("\n")
    lines += [".control", "op", "let code0 = -i(vc0)", "let gate = v(ibias)", "let supply = v(vdd)",
              "set supply = $&supply", "print code0", "print gate"]
    for code in codes[1:]:
        for c in range(4):
            for bit in range(bits):
                level = "$supply" if (code >> bit) & 1 else "0"
                lines.append(f"alter vt{c}_{bit} dc = {level}")
        lines += ["op", f"let code{code} = -i(vc0)", f"print code{code}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def six_bit_cells(commit, folder):
    """The cells and operating point of the 6-bit design, rendered by its own commit's package."""
    folder = Path(folder)
    source = folder / "source"
    source.mkdir(parents=True)
    archive = subprocess.run(["git", "-C", str(study.ROOT), "archive", commit, "cells", "sweep_sizer", "sizes"],
                             capture_output=True)
    if archive.returncode != 0:
        raise study.StudyError(f"git archive {commit} failed: {archive.stderr.decode(errors='replace').strip()}")
    subprocess.run(["tar", "-x", "-C", str(source)], input=archive.stdout, check=True)
    program = ("import sys; sys.path.insert(0, sys.argv[1]); import sweep_sizer.cli as cli; "
               "assert cli.__file__.startswith(sys.argv[1]); sys.exit(cli.main(sys.argv[2:]))")
    result = subprocess.run([sys.executable, "-c", program, str(source), "render", "--sizes",
                             str(source / "sizes" / "pixel_tile.toml"), "--templates", str(source / "cells"),
                             "--build", str(folder / "build")], capture_output=True, text=True)
    if result.returncode != 0:
        raise study.StudyError(f"the 6-bit design of {commit} did not render: {result.stderr.strip()}")
    return folder / "build"


def six_bit_top(commit, folder):
    """Column 0's DAC current at the top code less code 0 of the 6-bit design, by corner."""
    build = six_bit_cells(commit, folder)
    bits = 6
    corners = decks.corners()
    jobs = []
    for name in TOP_CORNERS:
        corner = corners[name]
        body = deck_text(build / "benches" / "operating.spice", bits, (0, calibrate.top_code(bits))).split("\n")
        lines = [f"* trim_lsb: the 6-bit design at {name}"] + decks.model_lines(corner) + [f".temp {corner.temp}"]
        lines += [f".include {cell}" for cell in decks.schematic_cells(build)]
        lines += [line for line in body[1:] if line != ".end"]
        lines += [f".param vdd={corner.vdd}", ".end"]
        jobs.append(("\n".join(lines) + "\n", Path(folder) / f"six_bit_{name}", "six_bit"))
    found = {}
    for name, output in zip(TOP_CORNERS, decks.run_many(jobs, count=min(len(jobs), decks.workers()))):
        figures = measures.printed_figures(output, ["code0", "code63"])
        found[name] = figures["code63"] - figures["code0"]
    return found


def run(tables, corner_names, work, bits):
    """Each table's figures at each corner, by corner name."""
    deck = Path(work) / "trim_lsb.sp"
    deck.parent.mkdir(parents=True, exist_ok=True)
    deck.write_text(deck_text(study.ROOT / "build" / "benches" / "operating.spice", bits, codes_of(bits)))
    corners = decks.corners()
    jobs = [runner.job(str(deck), corners[name]) for name in corner_names]
    outcomes = runner.run_batch(tables, jobs, Path(work) / "runs", progress=study.show_progress)
    found = {}
    for name, entry in zip(corner_names, jobs):
        found[name] = []
        for number, outcome in enumerate(outcomes[entry]):
            if not outcome.ok:
                raise study.StudyError(f"candidate {number} at {name}: {outcome.reason}")
            found[name].append(outcome.figures)
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--lengths", type=float, nargs="*", default=LENGTHS,
                        help="trim_lsb_l values to compare at tt (um)")
    parser.add_argument("--six-bit-commit", default=SIX_BIT_COMMIT)
    arguments = parser.parse_args()
    work = Path(tempfile.mkdtemp(prefix="sweep_sizer_trim_lsb_"))
    base = sizes.load(study.SIZES)
    bits = base["column"]["trim_bits"]
    top = calibrate.top_code(bits)
    committed = base["column"]["trim_lsb_l"]

    # Compare the lengths at tt
    print(f"bit 0 against bit 1 at tt for trim_lsb_l of {', '.join(f'{value:g}' for value in arguments.lengths)} um",
          flush=True)
    tables = [runner.candidate(base, {"trim_lsb_l": value}) for value in arguments.lengths]
    figures = run(tables, ["tt"], work / "lengths", bits)["tt"]
    rows = []
    for value, found in zip(arguments.lengths, figures):
        bit0, bit1 = found["code1"] - found["code0"], found["code2"] - found["code0"]
        rows.append([f"{value:g}", f"{bit0 * 1e9:.3f}", f"{bit1 * 1e9:.3f}", f"{bit0 / bit1:.4f}"])
    print(study.table(["trim_lsb_l um", "bit 0 nA", "bit 1 nA", "bit 0 / bit 1"], rows))

    # Run the committed sizes at every corner
    names = list(decks.corners())
    print(f"committed trim_lsb_l = {committed:g} um at {', '.join(names)}", flush=True)
    figures = run([base], names, work / "corners", bits)
    rows, tops = [], {}
    for name in names:
        found = figures[name][0]
        bit0, bit1 = found["code1"] - found["code0"], found["code2"] - found["code0"]
        tops[name] = (found[f"code{top}"] - found["code0"], found[f"code{top - 1}"] - found["code0"])
        rows.append([name, f"{found['gate']:.4f}", f"{bit0 * 1e9:.3f}", f"{bit1 * 1e9:.3f}", f"{bit0 / bit1:.4f}"])
    print(study.table(["corner", "bias line V", "bit 0 nA", "bit 1 nA", "bit 0 / bit 1"], rows))

    # Compare the top code with the 6-bit design's
    print(f"the 6-bit design of commit {arguments.six_bit_commit} at {', '.join(TOP_CORNERS)}", flush=True)
    six = six_bit_top(arguments.six_bit_commit, work / "six_bit")
    rows = []
    for name in TOP_CORNERS:
        at_top, below = tops[name]
        rows.append([name, f"{at_top * 1e6:.4f}", f"{below * 1e6:.4f}", f"{six[name] * 1e6:.4f}",
                     f"{at_top / six[name]:.4f}"])
    print(study.table(["corner", f"code {top} uA", f"code {top - 1} uA", "6-bit code 63 uA",
                       f"code {top} / 6-bit code 63"], rows))
    study.cleanup(work)


if __name__ == "__main__":
    study.run_study(main)
