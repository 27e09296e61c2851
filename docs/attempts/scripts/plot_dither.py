"""Scratch (the recorded attempts): docs/attempts/cdr_dither.png from the figures of the attempts (model windows, lane runs)."""
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
ff = [(2.37, .202, .165, .228), (2.0, .154, .149, .194), (1.86, .140, .111, .168), (1.8, .138, .125, .158),
      (1.5, .115, .091, .132), (1.2, .093, .079, .117)]
tt = [(2.14, .175, .164, .246), (1.8, .176, .146, .219), (1.5, .141, .115, .152), (1.2, .097, .088, .116)]
fig, ax = plt.subplots(figsize=(6, 3.6), dpi=90)
ax.axvspan(1.8, 2.4, color="0.9", label="Kp window 1.8 to 2.4 %")
ax.axhline(0.15, color="k", ls="--", lw=1, label="budget 0.15 UIpp")
for d, c, n, dx in ((ff, "C0", "model ff", 0.01), (tt, "C1", "model tt", -0.01)):
    x = [a[0] + dx for a in d]
    ax.errorbar(x, [a[1] for a in d], yerr=[[a[1] - a[2] for a in d], [a[3] - a[1] for a in d]], fmt="o-", color=c,
                ms=4, capsize=2, label=f"{n}: median, min..max of 98 windows")
ax.plot([2.37, 1.86, 1.28], [0.182, 0.176, 0.115], "s", color="C0", mfc="none", ms=7, label="lane ff (this task)")
ax.plot([2.17, 2.08, 2.37], [0.164, 0.195, 0.209], "^", color="k", mfc="none", ms=7, label="lane run F tt / ss / ff")
ax.set_xlabel("Kp (mean of up and dn, %)")
ax.set_ylabel("ck0 phase pp over 127 UI (UI)")
ax.set_title("cdr_dither: ck0 phase spread against Kp", fontsize=10)
ax.legend(fontsize=6.5, loc="upper left")
ax.grid(alpha=0.3)
fig.tight_layout()
fig.savefig("/work/main/docs/attempts/cdr_dither.png")
