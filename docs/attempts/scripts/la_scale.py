"""Scratch (the recorded attempts, row la_swing_below_plan, attempt 2): the model lane with the limiter's alpha raised and the
power comparison's limiter input divided by the same factor (src_la2's fogrx_model_top: +cmp_scale). Trains from
reset at ppm 0; prints the codes, lock, errors, the eyes at the ffe and la outputs after lock and the la output's
swing (95th percentile of |v_la| x 2 over the last 20 ns, as benches/lane.py's fe_settled_la_vppd).
    python3 la_scale.py SRC PARAMS TAG ALPHA CMP_SCALE
"""
import sys
from pathlib import Path
import numpy as np
src = Path(sys.argv[1]).resolve()
sys.path.insert(0, str(src / "model"))
import train  # noqa
params, tag, alpha, cs = Path(sys.argv[2]).resolve(), sys.argv[3], float(sys.argv[4]), float(sys.argv[5])
wd = Path(__file__).resolve().parent / "la_runs" / params.parent.name
wd.mkdir(parents=True, exist_ok=True)
exe = train.build(wd, "fogrx_train_tb")
out = []
for l in params.read_text().splitlines():
    f = l.split()
    out.append(f"la.alpha {alpha:.6e}" if f and f[0] == "la.alpha" else l)
p = wd / f"params_{tag}.txt"
p.write_text(f"* scratch copy of {params}: la.alpha {alpha}\n" + "\n".join(out) + "\n")
for side in ("chan_fir.txt", "vco_table.txt"):
    if (params.parent / side).exists() and not (wd / side).exists():
        (wd / side).symlink_to(params.parent / side)
t1 = 26e-6
eye, words = wd / f"eye_{tag}.txt", wd / f"words_{tag}.txt"
o, cpu = train._run(exe, [f"+params={p}", "+ppm=0", f"+t_stop={t1:g}", f"+eye_file={eye}",
                          f"+eye_t0={t1 - 200 * 800e-12:g}", f"+eye_t1={t1:g}", f"+word_file={words}",
                          f"+cmp_scale={cs:g}", "+stop_on_fail=1"], wd, f"run_{tag}.log")
f = train._figures(o)
bits, err = train.prbs_errors(words, f["lock_time_s"] if f["lock_time_s"] >= 0 else t1 - 1270 * 800e-12)
e_ffe = train.eye_of(eye, p, 0)
e_la = train.eye_of(eye, p, 0, node="la")
t, vffe, vla, lvl, _ = train.read_eye_dump(eye)
last = t > t[-1] - 20e-9
print(f"{tag}: alpha {alpha} cmp_scale {cs}: lock {int(f['lock'])} at {f['lock_time_s'] * 1e6:.2f} us, flags "
      f"{int(f['flags'])}, band {int(f['band'])} boost {int(f['boost'])} icode {int(f['icode'])} trim {int(f['trim'])}; "
      f"errors {err} in {bits}; eye ffe {e_ffe.height * 1e3:.1f} mV / {e_ffe.width:.3f} UI, la {e_la.height * 1e3:.1f} mV "
      f"/ {e_la.width:.3f} UI; la swing {np.percentile(np.abs(vla[last]), 95) * 2:.4f} Vppd, ffe long-run level "
      f"(bdet) {np.mean(lvl[last]):.4f}; cpu {cpu:.1f} s")
