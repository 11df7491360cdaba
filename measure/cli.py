"""Command line: python3 -m measure.cli KIND FILE [options].

Prints each figure as `name = number` on stdout; on any bad input prints one line on stderr and
exits non-zero (1 for a refused input, 2 for bad arguments).

    static FILE [--codes READS]                   inl_lsb, dnl_lsb, ifs_ma
    func   FILE --codes CODESFILE                 err_lsb, n_samples
    sfdr   FILE --fin F --t0 T0 [--fs 200e6] [--n 128] [--os 16] [--tone]
                                                  sfdr_dbc, sndr_db; with --tone (the record is
                                                  measure.stimulus's tone) also sfdr_ideal_dbc,
                                                  dist_dbc, delay_ns
    wakeup FILE --ref REFFILE --release T [--toggle T1 --toggle-ref T2]
                                                  t_wake_us, final_err_lsb (toggle_err_lsb)
    latch  FILE                                   latch_setup_ns, latch_hold_ns
    window FILE                                   window_early_ns, window_late_ns, line_first_ns,
                                                  line_last_ns
    skew   FILE --held HELDFILE                   tsw_LINE_rise_ns, tsw_LINE_fall_ns of each watched
                                                  line, skew_rise_ps, skew_fall_ps, direction_ps,
                                                  skew_ps
    model-params CELLS --ac AC [--timing TIMING --timing-held HELD] -o PARAMS
                                                  the model's parameter file; ifs_cells_ma,
                                                  cells_fit_lsb and the load, pole and timing
    model-codes (--n N --bin K | --levels) -o CODES
                                                  a tone record's codes with 4 lead-in, or 0 and 255
    model-fullscale LEVELS                        ifs_ma
    model-sndr FILE --n N --fin F --t0 T0 --noise V
                                                  sfdr_dbc, sndr_noiseless_db, sndr_db with the noise
"""
import argparse
import sys

from . import MeasureError
from . import func, latch, model, sfdr, skew, static, stimulus, wakeup


class Parser(argparse.ArgumentParser):
    def error(self, message):
        print(f"measure: {message}", file=sys.stderr)
        sys.exit(2)


def parser():
    p = Parser(prog="python3 -m measure.cli", description=__doc__.splitlines()[0])
    sub = p.add_subparsers(dest="kind", required=True, parser_class=Parser)
    s = sub.add_parser("static", help="INL, DNL and full scale from a DC sweep or a staircase")
    s.add_argument("file")
    s.add_argument("--codes", help="'time code' lines: read a transient staircase at these times")
    s = sub.add_parser("func", help="worst sampled error through the whole circuit")
    s.add_argument("file")
    s.add_argument("--codes", required=True)
    s = sub.add_parser("latch", help="setup and hold margins at the switch drivers' latches")
    s.add_argument("file")
    s = sub.add_parser("window", help="the latches' window at ctrl's pins")
    s.add_argument("file")
    s = sub.add_parser("skew", help="single cells' switching instants on the output's charge")
    s.add_argument("file")
    s.add_argument("--held", required=True, help="the same run with every line held")
    s = sub.add_parser("sfdr", help="SFDR and SNDR of a coherent tone")
    s.add_argument("file")
    s.add_argument("--fs", type=float, default=200e6)
    s.add_argument("--n", type=int, default=128)
    s.add_argument("--fin", type=float, required=True)
    s.add_argument("--t0", type=float, required=True)
    s.add_argument("--os", type=int, default=sfdr.MIN_OVERSAMPLING)
    s.add_argument("--tone", action="store_true",
                   help="the record holds stimulus.tone_codes(n, fin n / fs): compare with it")
    s = sub.add_parser("wakeup", help="wake-up time from power-down release")
    s.add_argument("file")
    s.add_argument("--ref", required=True)
    s.add_argument("--release", type=float, required=True)
    s.add_argument("--toggle", type=float, help="codes toggle from the CLK edge after this time")
    s.add_argument("--toggle-ref", type=float, help="the same in the reference run")
    s = sub.add_parser("model-params", help="the model's parameters from its block runs")
    s.add_argument("file")
    s.add_argument("--ac", required=True)
    s.add_argument("--timing", help="without it the cells switch at once (full-scale runs only)")
    s.add_argument("--timing-held", help="the timing run with every line held")
    s.add_argument("-o", dest="out", required=True)
    s = sub.add_parser("model-codes", help="codes for the model's record")
    s.add_argument("--n", type=int)
    s.add_argument("--bin", type=int)
    s.add_argument("--levels", action="store_true", help="codes 0 and 255, each held 3 samples")
    s.add_argument("-o", dest="out", required=True)
    s = sub.add_parser("model-fullscale", help="full-scale current of the model")
    s.add_argument("file")
    s = sub.add_parser("model-sndr", help="SFDR and SNDR of the model's record, with output noise")
    s.add_argument("file")
    s.add_argument("--fs", type=float, default=200e6)
    s.add_argument("--n", type=int, required=True)
    s.add_argument("--fin", type=float, required=True)
    s.add_argument("--t0", type=float, required=True)
    s.add_argument("--noise", type=float, required=True, help="output noise, V rms over the band")
    return p


def main(argv=None):
    a = parser().parse_args(argv)
    try:
        if a.kind == "static":
            r = static.run(a.file, a.codes)
        elif a.kind == "func":
            r = func.run(a.file, a.codes)
        elif a.kind == "latch":
            r = latch.run(a.file)
        elif a.kind == "window":
            r = latch.run_window(a.file)
        elif a.kind == "skew":
            r = skew.run(a.file, a.held)
        elif a.kind == "sfdr":
            codes = None
            if a.tone:
                codes = stimulus.tone_codes(a.n, sfdr.tone_bin(a.fs, a.n, a.fin))
            r = sfdr.run(a.file, a.fs, a.n, a.fin, a.t0, a.os, codes)
        elif a.kind == "model-params":
            r = model.params(a.file, a.ac, a.timing, a.out, a.timing_held)
        elif a.kind == "model-codes":
            r = model.write_codes(a.out, a.n, a.bin, a.levels)
        elif a.kind == "model-fullscale":
            r = model.full_scale(a.file)
        elif a.kind == "model-sndr":
            r = model.sndr_with_noise(a.file, a.fs, a.n, a.fin, a.t0, a.noise)
        else:
            r = wakeup.run(a.file, a.ref, a.release, a.toggle, a.toggle_ref)
    except MeasureError as e:
        print(f"measure {a.kind}: {e}", file=sys.stderr)
        return 1
    for name, value in r.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
