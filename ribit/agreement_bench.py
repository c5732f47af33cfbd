# ============================================================================
# agreement_bench.py -- model coarse code against the whole circuit
# ============================================================================

import os
import pathlib
import sys

import numpy as np

from ribit import edges, model, model_bench, noise, rawfile, spice, top_measure

ROOT = model_bench.ROOT
DECK = ROOT / "benches" / "agreement" / "convert.sp"
TOP = ROOT / "circuits" / "ribit_top.sp"
LOGIC_IMAGE = "$ROOT/build/rtl/ribit_ctrl.vvp"


class BenchError(RuntimeError):
    pass


def code_error_pct(code, mean_count):
    """Distance of a code from the model's mean count, in percent of the latter."""
    if mean_count <= 0:
        raise BenchError(f"model count {mean_count} is not positive")
    return 100.0 * abs(code - mean_count) / mean_count


def top_level(workdir):
    """The level above the blocks, with the logic's Icarus image linked into
    the run folder, as d_cosim takes a path without variables."""
    image = ROOT / "build" / "rtl" / "ribit_ctrl.vvp"
    if not image.is_file():
        raise BenchError(f"no Icarus image {image}: run make build")
    link = workdir / "ribit_ctrl.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(image)
    text = TOP.read_text()
    if LOGIC_IMAGE not in text:
        raise BenchError(f"{TOP.name} names no {LOGIC_IMAGE}")
    path = workdir / "ribit_top.sp"
    path.write_text(text.replace(LOGIC_IMAGE, "./ribit_ctrl.vvp"))
    return path


def convert(workdir, header, netlist):
    """Coarse code and edge count of one conversion of the whole circuit."""
    deck = model_bench.fill(DECK.read_text(), HEADER=header, NETLIST=netlist, TOP=top_level(workdir))
    try:
        spice.run(deck, workdir, "convert")
        codes = top_measure.read_figures(workdir / "convert_code.txt", ("coarse_code", "coarse_valid"))
        if codes["coarse_valid"] != 1:
            raise BenchError("valid is low at 35.4 us, so no coarse code was read")
        code = top_measure.as_code(codes["coarse_code"], "coarse_code")
        plot = rawfile.read(workdir / "convert.raw")
        time = np.real(plot["time"])
        clock = np.real(plot[top_measure.CLOCK])
        reference = np.real(plot[top_measure.REFERENCE])
        clock_edges = edges.rising_edges(time, clock, 0.5 * (clock.max() + clock.min()))
        reference_edges = edges.rising_edges(time, reference, 0.5 * (reference.max() + reference.min()))
        counted, _ = top_measure.window_count(clock_edges, reference_edges, top_measure.COARSE_WINDOW)
    except (spice.SimulationError, top_measure.MeasurementError, edges.MeasurementError,
            rawfile.RawFileError, KeyError) as exc:
        raise BenchError(str(exc)) from exc
    return code, counted


def main():
    try:
        (workdir, header, netlist), source = model_bench.signoff_source()
        source["run"] = f"signoff agreement bench in {workdir}"
        params = model_bench.simulate(workdir / "blocks", header, netlist, source, with_noise=False)
        temp = float(os.environ["SIGNOFF_TEMP"])
        mean_count = float(model.frequency(params, temp)) * model.window("coarse")
        code, counted = convert(workdir, header, netlist)
    except (BenchError, model_bench.BenchError, noise.NoiseError, model.ModelError,
            KeyError, ValueError) as exc:
        print(f"agreement bench: {exc}", file=sys.stderr)
        return 1
    print(f"temp_c = {temp:g}")
    print(f"transistor_code = {code}")
    print(f"window_edges = {counted}")
    print(f"model_count = {mean_count:.2f}")
    print(f"code_error_pct = {code_error_pct(code, mean_count):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
