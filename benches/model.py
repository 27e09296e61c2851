"""fogrx model bench: characterise every block at the corner, then train the logic on the real-number model.

    CORNER=tt python3 benches/model.py        (under signoff: $SIGNOFF_DIR, $SIGNOFF_HEADER, $SIGNOFF_NETLIST)

model/characterise.py writes the model's parameters into this bench's run folder (its own decks read signoff's
netlist, so this bench does not take the lane's and pdet's shared characterisation); model/train.py then closes
fogrx_logic around fogrx_model_top and trains at +200 and -200 ppm of TX offset.
Figures (`name = number`):
  lock_time_us       the larger of the two reset-to-lock times (limit 20). A run that does not lock within its
                     length (26 us) prints that length, a lower bound, with `locked = 0` beside it; a run whose
                     sequencer entered FAIL, which it leaves only on a reset or a register restart (never given
                     here), ends 200 UI later and prints the same bound, with the time it failed in a comment
  errors             PRBS7 errors summed over both runs, measured on the words by benches/measure.py's alignment
                     from lock on (>= 1000 bits each; the last 1270 bits of a run that did not lock)
  bits_checked       the bits those errors were counted over
  locked, band_fail, boost_unmet   1 when every run locked / when any run raised the flag
  band_p200 ... trim_m200          the trained codes at each offset
  model_eye_height_mv, model_eye_width_ui   the model's eye at the equaliser output after lock (the smaller of the
                     two runs), 127 bits, as the lane measures its own
  jtol_1mhz_uipp     (stretch) sinusoidal jitter at 1 MHz tolerated at a BER of 1e-12 (model/train.py jtol()), at
                     +200 ppm, with the random jitter (jtol_rj_ui) and noise (jtol_noise_mv) it assumes printed beside
                     it; only when both runs locked with no error (otherwise left out, said in a comment line)
  cpu_s              this bench's CPU seconds, ngspice and the Verilator build and runs included (the split in a
                     comment: characterisation, then the build, training and jitter tolerance)
Exits non-zero when a simulation, the build or a measurement fails.
"""
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import spice      # noqa: E402
import train      # noqa: E402


def cpu_s():
    s = resource.getrusage(resource.RUSAGE_SELF)
    c = resource.getrusage(resource.RUSAGE_CHILDREN)
    return s.ru_utime + s.ru_stime + c.ru_utime + c.ru_stime


def main():
    import characterise
    corner = spice.corner()
    wd = spice.workdir("model/bench").resolve()
    try:
        params = characterise.characterise(wd)
    except Exception as e:  # noqa: BLE001  (the characterisation's own failure, named)
        print(f"model bench: characterisation at {corner} failed: {e}", file=sys.stderr)
        return 1
    cpu_char = cpu_s()
    runs = {}
    for ppm in train.PPMS:
        try:
            runs[ppm] = train.train(wd, params, ppm, with_powers=False)
        except Exception as e:  # noqa: BLE001
            print(f"model bench: training at {ppm:+g} ppm failed: {e}", file=sys.stderr)
            return 1
    locked = all(r["lock"] and not r["unlocked_after"] for r in runs.values())
    lock_t = max(r["lock_time_us"] for r in runs.values())
    if lock_t == float("inf"):
        lock_t = train.T_TRAIN * 1e6
        print(f"# a run did not lock within {lock_t:g} us: lock_time_us is that length, a lower bound")
    for ppm, r in runs.items():
        if "failed_at_us" in r and r["lock_time_us"] == float("inf"):
            print(f"# {ppm:+g} ppm: the sequencer entered FAIL at {r['failed_at_us']:.2f} us (flags {r['flags']}) "
                  f"and the run ended at {r['t_end_us']:.2f} us: it cannot lock after FAIL")
    for ppm, r in runs.items():
        tag = f"{'p' if ppm >= 0 else 'm'}{abs(ppm):g}"
        for n in ("band", "boost", "icode", "trim", "flags"):
            print(f"{n}_{tag} = {r[n]}")
        print(f"lock_time_us_{tag} = {min(r['lock_time_us'], train.T_TRAIN * 1e6):.3f}")
        print(f"errors_{tag} = {r['errors']}")
    print(f"locked = {int(locked)}")
    print(f"band_fail = {int(any(r['band_fail'] for r in runs.values()))}")
    print(f"boost_unmet = {int(any(r['boost_unmet'] for r in runs.values()))}")
    print(f"lock_time_us = {lock_t:.3f}")
    print(f"errors = {sum(r['errors'] for r in runs.values())}")
    print(f"bits_checked = {sum(r['bits'] for r in runs.values())}")
    print(f"model_eye_height_mv = {min(r['eye_height_mv'] for r in runs.values()):.2f}")
    print(f"model_eye_width_ui = {min(r['eye_width_ui'] for r in runs.values()):.4f}")
    if locked and lock_t <= 20 and sum(r["errors"] for r in runs.values()) == 0:
        try:
            j = train.jtol(wd, params, train.PPMS[0])
        except Exception as e:  # noqa: BLE001
            print(f"model bench: jitter tolerance failed: {e}", file=sys.stderr)
            return 1
        for row in j["rows"]:
            held = "" if row.get("lock_held", True) else ", lock lost by the end of its step"
            print(f"# jtol {row['amp_uipp']:g} UIpp: smallest margin {row['margin_min_ui']:.3f} UI against "
                  f"7.03 x {row['sigma_ui']:.4f} UI, {row['errors']} errors{held}: {'pass' if row['ok'] else 'fail'}")
        if j["bound"]:
            print(f"# every amplitude tried passed: jtol_1mhz_uipp is a lower bound")
        print(f"jtol_1mhz_uipp = {j['jtol_uipp']:g}")
        print(f"jtol_rj_ui = {j['rj_ui']:g}")
        print(f"jtol_noise_mv = {j['noise_mv']:g}")
    else:
        print("# jitter tolerance left out: the lane did not lock within 20 us with no error at both offsets")
    print(f"# cpu_s: characterisation {cpu_char:.1f}, training and jitter tolerance {cpu_s() - cpu_char:.1f}")
    print(f"cpu_s = {cpu_s():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
