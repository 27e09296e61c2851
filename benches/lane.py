"""lane bench: 2^7-1 PRBS from the transmitter through the channel to the 10-bit word, on transistors.

    python3 benches/lane.py                 (CORNER=tt by default; `make lane CORNER=ss`)
    python3 benches/lane.py --behavioural   (the same deck on benches/behav stand-ins)

Steps, each simulated in this call (benches share no results):
  1. Codes. The model's characterisation and training (model/characterise.py, then model/train.py's
     train(wd, params, ppm=0)) run afresh in this call's folder; the lane takes the band, icode, boost and trim
     they give, unchanged (design review L8). Until those two exist, a STAND-IN takes their place and says so
     (`codes_trained = 0`): the boost code whose boost (this call's own eq characterisation) is nearest the
     channel's need, and the band and icode nearest 625 MHz in this call's own vco characterisation.
     On a die (MISMATCH_SEED=N, the kit's mismatch on at seed N in every deck): the codes are searched on the
     die's own draws (die_codes: benches/pdet.py's trim and boost searches on its transistors, the band search on
     its ring), every deck putting fogrx_rxfe first as the lane does; the model is trained nominal beside them.
  2. The front end settled on the data: TX, channel and fogrx_rxfe, 450 UI (and at most one continuing run).
     It gives the bottom detector's and the limiter's loop capacitors their trained state (`.ic` in the lane)
     and the limiter output's mean crossing against the transmit clock. The four samplers load the limiter
     there by their input gate capacitance only (C_SA_IN a side; their ideal clocks stay, on C_CK_DUMMY each):
     with the transistor samplers the same ss run gave the loops' state within 0.1 mV and the crossing phase
     within 0.001 UI at twice the cost (design notes, the lane, item 15). Should that run stop, it is re-run
     with the transistor samplers (`fe_samplers = 1`).
  3. The ring's start: the ring and its eleven buffers alone, at lane loads and the lane's simulator settings,
     from the `.ic` the lane uses (the vco bench's start-up run shows the ring runs from a supply ramp, L1): the
     time of ck0's rising edges. The launch is then set from these characterised delays so that a ck0 edge
     meets a bit centre (half a UI from the limiter's mean crossing) when the data arrives (design review R1).
  4. The lane, one transient: TX (PRBS7, 50 ohm a side, 1.6 V open circuit = 800 mVppd matched, 150 ps 20-80 %
     edges), 200 fF at the far end, the channel, AC coupling (bench), 200 fF at each pad, fogrx_lane with the
     proportional path (pd_en) on from when the data reaches the pad (a UI before the first bit's pulse peak;
     until then the ring runs free, as in step 3), 40 UI of settling, then at least 127 checked bits in whole
     words.
  5. The words (words.csv) replayed through the logic's fogrx_cdr and fogrx_prbs (tb/), when the replay exists.
Figures: bits_checked, errors, eye_height_mv, eye_width_ui (equaliser output), latency_ui, energy_pj_per_bit,
start_phase_ui, f_residual_pct (the ring in the lane before the data reaches it, against 625 MHz), word_setup_ps,
word_hold_ps, votes_up/dn, edge_pairing_errors, the codes used and codes_trained (0 = stand-in), fe_loop_drift_mv
(the front end's loops over its last PRBS period), model_eye_height_err_pct and model_eye_width_err_pct, the
replay's replay_vote_sign_errors and replay_prbs_errors, and cpu_s (the whole bench's CPU seconds, ngspice and
every other child included) with its parts cpu_codes_s, cpu_fe_s, cpu_ring_s, cpu_lane_s.
The bench exits non-zero when a simulation fails or a figure cannot be measured (the model eye while the codes
are a stand-in, the replay while tb/replay.py is missing): it prints every figure it has first.
"""
import os
import resource
import sys
import subprocess
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import spice      # noqa: E402
import measure    # noqa: E402
import budget     # noqa: E402  (the channel the decks include: model/channel.spice or CHANNEL's fit)

ROOT = spice.ROOT
UI = 800e-12
RATE = 1.0 / UI
SETTLE_UI = 40
FE_SETTLE_UI = 450     # the front end's settling run: the limiter's swing loop settles in 100 to 280 ns
FE_DRIFT_MV = 5        # the loops count as settled when no hold or loop node moves more between two PRBS periods
FE_MORE_UI = 300       # a continuing run: the restart's own transient, then two PRBS periods to judge the drift
FE_MORE_RUNS = 1       # at most one continuing run (about 0.25 CPU-s a UI without the transistor samplers)
C_SA_IN = "32f"        # four fogrx_sa inputs on each limiter output: 6/0.15 input pair gate, ~8 fF each (FE run only)
C_CK_DUMMY = "10f"     # the FE run's ideal sampler clocks, kept on a dummy load: without them ngspice stopped on
                       # 'timestep too small' at 101 ns (design notes, the lane, items 8 and 15)
CHECK_BITS = 127
# The lane's run from the first bit's centre at the pad: 40 UI of settling, up to 9 bits to the first whole word,
# then 13 words (130 bits >= 127), so the 13th word's first bit is at most bit 40 + 9 + 120; that word is valid
# within the latency limit (24 UI) of it, and taken at the word clock's next edge (4 UI)
LANE_UI = SETTLE_UI + 9 + 120 + 24 + 4
TX_CM = 0.9            # transmitter common mode (the channel is AC-coupled at the receiver)
TX_SWING = 0.4         # per side, open circuit: 1.6 Vppd differential open circuit = 800 mVppd matched
TX_EDGE = 250e-12      # 0-100 % of a linear edge whose 20-80 % is 150 ps
C_PAD = "200f"
# Gear integration (the trapezoidal rule stopped on "timestep too small" at 126 ns in the ss lane) and the KLU
# solver (same time steps, about half the CPU of the default sparse solver): the project's lane settings
OPTIONS = spice.LANE_OPTIONS
TSTEP = spice.LANE_TSTEP
TRIM_STANDIN = 16      # mid trim code while no training gives one (the comparison is idle in the lane: static)
C_AC = "100n"          # board AC-coupling capacitor, tau = 100 nF x 100 ohm = 10 us >> the run
# make sweeps' start-phase sweep (benches/sweeps.py): ck0's offset from the bit centre when the data arrives, in UI
START_PHASE_UI = float(os.environ["START_PHASE_UI"]) if os.environ.get("START_PHASE_UI") else None


def tx_pwl(bits, t_launch, swing):
    """Differential PWL points of the TX: 0 before the launch, then +-swing per bit with linear edges."""
    pts = [(0.0, 0.0)]
    level = 0.0
    for k, b in enumerate(bits):
        new = swing if b else -swing
        t = t_launch + k * UI
        if new != level:
            if t - TX_EDGE / 2 > pts[-1][0]:
                pts.append((t - TX_EDGE / 2, level))
            pts.append((t + TX_EDGE / 2, new))
            level = new
    return pts


def pwl_text(name, node, pts, cm, sign):
    body = " ".join(f"{t:.5e} {cm + sign * v:.5f}" for t, v in pts)
    return f"v{name} {node} 0 pwl({body})\n"


def digital(v, vdd):
    return 1 if v > vdd / 2 else 0


def cpu_seconds():
    """This process's CPU time and that of every child it has waited for (ngspice runs, sub-benches)."""
    s, c = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return s.ru_utime + s.ru_stime + c.ru_utime + c.ru_stime


def code_lines(prefix, value, nbits, v):
    """Static CMOS sources for a binary code, MSB first: `v{prefix}{i} {prefix}{i} 0 vdd|0`."""
    return [f"v{prefix}{i} {prefix}{i} 0 {v if (value >> i) & 1 else 0}" for i in range(nbits - 1, -1, -1)]


# The ring and its buffers as cells/fogrx_lane.spice instantiates them
RING_LINES = [
    "xclk band3 band2 band1 band0 icode7 icode6 icode5 icode4 icode3 icode2 icode1 icode0 up dn ib_vco",
    "+ o0 o1 o2 o3 ob0 ob1 ob2 ob3 ck0 ck90 ck180 ck270 ckw vdd vdd vdd vdd 0 fogrx_clkgen"]
CAP_SAMPLER_CK = "26f"   # each sampler phase: one fogrx_sa clock input (~15 fF, estimate) + fogrx_alex's 10.6 fF
                         # (check_alex clk_cap_*)
CAP_CKW = "87f"          # ckw: fogrx_div5 7.3 fF + four fogrx_demux 19.8 fF each (check_demux ck_cap_*, ss)
RING_RUN = 10e-9         # the ring-start run: about six periods
RING_FREE_FROM = 4e-9    # the lane's ring frequency is read from here: the first two periods after the .ic snapshot
                         # run up to 0.8 % short while the summing node settles from the operating point (the ring
                         # alone at ss: 626.40 MHz over 1.5 to 11 ns, 625.24 over 20 to 40 ns; design notes, the lane)


class Lane:
    def __init__(self, behavioural=False):
        self.behav = behavioural
        self.corner = spice.corner()
        self.vdd = spice.vdd()
        self.wd = spice.workdir("lane_behav" if behavioural else "lane")
        self.hdr = spice.header(self.wd)
        if behavioural:
            self.cells = ROOT / "benches" / "behav" / "fogrx_behav.spice"
        else:
            self.cells = spice.netlist(self.wd)
        self.trim = TRIM_STANDIN
        # a die: the kit's mismatch on with this seed (spice.header); its codes are searched on its own draws
        self.die = None if behavioural or not os.environ.get("MISMATCH_SEED") else int(os.environ["MISMATCH_SEED"])
        self.model = None          # the model's training result, when the model exists
        self.failed = []           # figures that could not be measured: the bench exits non-zero

    # ---- step 1: the codes ----
    def codes(self):
        import budget
        need = float(budget.loss_db(budget.F_NYQ) - budget.loss_db(budget.F_LOW))
        print(f"boost_needed_db = {need:.3f}")
        if self.die is not None:
            self.die_codes()
            return
        trained = None if self.behav else self.trained_codes()
        if trained is not None:
            self.boost_code, self.band, self.icode = trained["boost"], trained["band"], trained["icode"]
            self.trim = trained.get("trim", TRIM_STANDIN)
            print("codes_trained = 1")
            print("# codes: the model's training (model/characterise.py, model/train.py), unchanged")
        else:
            if self.behav:
                boosts = {k: 20 * np.log10(1 + 0.35 * k * 2 * np.pi * 625e6 * 0.8e-9 /
                                            abs(1 + 2j * np.pi * 625e6 * 0.8e-9) / max(1 - 0.11 * k, 1e-3))
                          for k in range(8)}
                band, icode, f625 = 0, 128, 625.0
            else:
                boosts = self.eq_boosts()
                band, icode, f625 = self.vco_codes()
                print(f"f_char_mhz = {f625:.3f}")
            code = min(boosts, key=lambda k: (abs(boosts[k] - need), -k))
            self.boost_code, self.band, self.icode = code, band, icode
            print(f"boost_code_db = {boosts[code]:.3f}")
            print("codes_trained = 0")
            print("# codes: STAND-IN for training (model/characterise.py or model/train.py missing): nearest boost"
                  " to the channel's need, band/icode nearest 625 MHz in this call's vco characterisation")
        print(f"boost_code = {self.boost_code}")
        print(f"band = {self.band}")
        print(f"icode = {self.icode}")
        print(f"trim = {self.trim}")

    def die_codes(self):
        """A die (MISMATCH_SEED): the codes found on the die's own draws. ngspice draws the kit's mismatch an
        instance in netlist order and every deck here puts fogrx_rxfe first, as cells/fogrx_lane.spice does, so
        each search below meets the same devices the lane's deck does (an operating point of the lane's deck and
        of the ring's die deck agree to every printed digit at seeds 11 and 12, design notes, the lane on a die):
          boost and trim: benches/pdet.py's trim search and boost search on the die's transistors (codes 0 to 7,
            the first code whose window decides 1 is held, as the logic holds it);
          band and icode: the band bisection and the icode interpolation of the stand-in search (vco_codes) on
            the die's ring, biased by the die's front end (vco.deck_head front_end=True).
        The model is characterised and trained nominal (the kit's mismatch off) and gives the nominal codes
        printed beside the die's, and the model eye at the die's boost code."""
        import pdet
        seed = os.environ.pop("MISMATCH_SEED")
        try:
            nominal = self.trained_codes()
        finally:
            os.environ["MISMATCH_SEED"] = seed
        print(f"die_seed = {self.die}")
        if nominal is None:
            raise SystemExit("lane: a die needs the model's nominal training (model/characterise.py, train.py)")
        for k in ("boost", "band", "icode", "trim"):
            print(f"nominal_{k} = {nominal[k]}")
        sub = self.wd / "die_pdet"
        sub.mkdir(exist_ok=True)
        codes = list(range(8))
        seq, r, _ = pdet.run_search(sub, codes)
        self.trim = pdet.trim_code(r, seq, self.vdd)
        dec = [pdet.read_window(r, seq, seq.n_cal + i, self.vdd)[0] for i in range(len(codes))]
        held = [k for k, q in zip(codes, dec) if q == 1]
        self.boost_code = held[0] if held else codes[-1]
        for k, q in zip(codes, dec):
            print(f"die_decision_code{k} = {q}")
        print(f"die_boost_unmet = {0 if held else 1}")
        band, icode, f625 = self.vco_codes(front_end=True)
        self.band, self.icode = band, icode
        print(f"die_f_char_mhz = {f625:.3f}")
        import vco
        f_nom = vco.characterise(self.wd / "die_vco", bands=[nominal["band"]], icodes=[nominal["icode"]],
                                 front_end=True)[(nominal["band"], nominal["icode"])]
        print(f"die_f_at_nominal_codes_pct = {(f_nom / 625e6 - 1) * 100:+.2f}")
        print("codes_trained = 1")
        print("# codes: searched on the die (boost and trim: the pdet search on its transistors; band and icode: "
              "its ring); the model nominal")
        print(f"boost_code = {self.boost_code}")
        print(f"band = {self.band}")
        print(f"icode = {self.icode}")
        print(f"trim = {self.trim}")

    def trained_codes(self):
        """The model's characterisation and training, run afresh here; None while either is missing."""
        import importlib
        try:
            characterise = importlib.import_module("characterise")
            train = importlib.import_module("train")
        except ImportError:
            return None
        if not (hasattr(characterise, "characterise") and hasattr(train, "train")):
            return None
        sub = self.wd / "model"
        sub.mkdir(exist_ok=True)
        params = characterise.characterise(sub)
        res = train.train(sub, params, ppm=0)
        self.model = (sub, params, res)
        for k in ("lock", "lock_time_us", "flags", "errors"):
            if k in res:
                print(f"train_{k} = {res[k]}")
        return {"boost": int(res["boost"]), "band": int(res["band"]), "icode": int(res["icode"]),
                "trim": int(res["trim"])}

    def eq_boosts(self):
        """STAND-IN: run the eq bench's characterisation afresh in a subfolder and read its per-code boost."""
        sub = self.wd / "eq"
        sub.mkdir(exist_ok=True)
        env = dict(os.environ, SIGNOFF_DIR=str(sub))
        r = subprocess.run([sys.executable, str(ROOT / "benches" / "eq.py")], env=env, cwd=ROOT,
                           capture_output=True, text=True)
        (sub / "eq.out").write_text(r.stdout + r.stderr)
        if r.returncode != 0:
            raise RuntimeError("eq characterisation failed: " + r.stderr[-500:])
        f = spice.figures(r.stdout)
        return {k: f[f"boost_code{k}_db"] for k in range(8)}

    def vco_codes(self, front_end=False):
        """STAND-IN: band by bisection at mid icode (f rises with the band), then that band at 9 icodes,
        interpolated to 625 MHz (the vco bench's characterisation, each point its own transient). front_end=True:
        a die's search, the ring biased by the die's front end in the lane's order (vco.deck_head)."""
        import vco
        sub = self.wd / ("die_vco" if front_end else "vco")
        sub.mkdir(exist_ok=True)
        lo, hi = 0, 15
        for _ in range(5):                          # 16 bands: four halvings, one spare
            if lo >= hi:
                break
            mid = (lo + hi) // 2
            f = vco.characterise(sub, bands=[mid, mid + 1], icodes=[128], front_end=front_end)
            if f[(mid + 1, 128)] <= 625e6:
                lo = mid + 1
            elif f[(mid, 128)] >= 625e6:
                hi = mid
            else:
                lo = hi = mid if 625e6 - f[(mid, 128)] < f[(mid + 1, 128)] - 625e6 else mid + 1
        t2 = vco.characterise(sub, bands=[lo], icodes=vco.ICODES, front_end=front_end)
        band, icode = vco.nearest_625(t2)
        f_of = float(np.interp(icode, vco.ICODES, [t2[(band, k)] for k in vco.ICODES]))
        return band, icode, f_of / 1e6

    # ---- the decks ----
    def static_controls(self, t_pd_on):
        """The codes and controls; pd_en rises at t_pd_on, when the data reaches the pad (before it the limiter's
        output is within a few mV of zero and the samplers' decisions on it are no data: at tt and ss they held
        up and dn high together, at ff up alone, which ran the ring 2.3 % fast; design notes, the lane, item 17)."""
        v = self.vdd
        lines = code_lines("b", self.boost_code, 3, v) + code_lines("band", self.band, 4, v) \
            + code_lines("icode", self.icode, 8, v) + code_lines("trim", self.trim, 5, v)
        lines += [f"vpden pd_en 0 pwl(0 0 {t_pd_on:.5e} 0 {t_pd_on + 50e-12:.5e} {v})", "vpcsel pc_sel 0 0",
                  "vpccal pc_cal 0 0",
                  "vpck pcmp_ck 0 0"]
        return lines

    def ring_ic(self, prefix):
        """The ring's running-state snapshot (cells/fogrx_vco.spice's start state, the vco bench's .ic)."""
        if self.behav:
            return f".ic v({prefix}xclk.xvco.ph)=0"
        import vco
        return ".ic " + " ".join(f"v({prefix}{n})={self.vdd * b:g}" for n, b in vco.IC.items())

    def deck(self, bits, t_launch, t_stop, name):
        words = " ".join(f"d{i}" for i in range(10)) + " " + " ".join(f"e{i}" for i in range(10))
        lines = [f"* fogrx lane bench, {self.corner}, {name}",
                 f".include {self.hdr}", f".include {self.cells}",
                 *spice.levels(),
                 f".include {budget.channel_spice(self.wd)}",
                 "vvdd vdd 0 {vdd}",
                 "iref vdd iref 100u", OPTIONS] + self.tx_lines(bits, t_launch) + self.static_controls(self.t_pd_on)
        lines.append("xlane padp padn iref b2 b1 b0 band3 band2 band1 band0 "
                     + " ".join(f"icode{i}" for i in range(7, -1, -1))
                     + " pd_en pc_sel pc_cal trim4 trim3 trim2 trim1 trim0 pcmp_ck pcmp_q wclk "
                     + f"{words} vdd 0 fogrx_lane")
        lines.append(self.ring_ic("xlane."))
        if self.ic:
            lines.append(".ic " + " ".join(f"v(xlane.xfe.{n})={v:.5f}" for n, v in self.ic.items()))
        saves = ["v(padp)", "v(padn)", "v(xlane.fop)", "v(xlane.fon)", "v(xlane.lop)", "v(xlane.lon)",
                 "v(xlane.ck0)", "v(xlane.ckw)", "v(xlane.load)", "v(wclk)", "v(xlane.up)", "v(xlane.dn)",
                 "i(vvdd)"] + [f"v({w})" for w in words.split()]
        lines += [".control", "set num_threads=1", "save " + " ".join(saves),
                  f"tran {TSTEP} {t_stop:.4e} 0 {TSTEP}", f"write {name}.raw", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def simulate(self, bits, t_launch, t_stop, name):
        spice.run(self.deck(bits, t_launch, t_stop, name), self.wd, name)
        r = spice.read_raw(self.wd / f"{name}.raw")
        return {k.lower(): v for k, v in r.items()}

    # ---- measurement helpers ----
    @staticmethod
    def rising(t, v, thr):
        """Times of rising crossings of thr, linearly interpolated."""
        a, b = v[:-1] - thr, v[1:] - thr
        k = np.nonzero((a < 0) & (b >= 0))[0]
        return t[k] + (t[k + 1] - t[k]) * (-a[k]) / (b[k] - a[k])

    def words(self, r, name="d"):
        """The words at each wclk rising edge: d[9:0] (d[0] oldest), or e[9:0], and their capture times."""
        t = r["time"]
        edges = self.rising(t, r["v(wclk)"], self.vdd / 2)
        out = []
        for te in edges:
            d = [digital(np.interp(te, t, r[f"v({name}{i})"]), self.vdd) for i in range(10)]
            out.append((te, d))
        return out

    def votes(self, words, ewords, first):
        """Alexander votes read from the words (the cell interfaces: sampling, bit order and the word): at each data
        transition d[i] != d[i+1], e[i] = d[i+1] is a late vote (up), e[i] = d[i] an early one (dn); where
        d[i] = d[i+1] the edge sample must equal them, or e is paired with the wrong data bits (pairing_errors)."""
        d = np.concatenate([w for _, w in words[first:]])
        e = np.concatenate([w for _, w in ewords[first:]])
        n = len(d) - 1
        tr = d[:n] != d[1:n + 1]
        up = int(np.sum(tr & (e[:n] == d[1:n + 1])))
        dn = int(np.sum(tr & (e[:n] == d[:n])))
        pairing = int(np.sum(~tr & (e[:n] != d[:n])))
        return up, dn, pairing

    # ---- step 2: the front end settled on the data (its loops' trained state, the data's timing) ----
    SLOW = ["xbdet.pk", "vsw", "xla.pk", "xla.vctl", "xla.oz"]   # hold and loop capacitors of bdet and la

    def slow(self):
        return [] if self.behav else self.SLOW

    def tx_lines(self, bits, t_launch):
        pts = tx_pwl(bits, t_launch, TX_SWING)
        return [pwl_text("txp", "txp", pts, TX_CM, +1), pwl_text("txn", "txn", pts, TX_CM, -1),
                "rtxp txp tx1p 50", "rtxn txn tx1n 50", f"ctxp tx1p 0 {C_PAD}", f"ctxn tx1n 0 {C_PAD}",
                "xch tx1p tx1n rx1p rx1n fogrx_channel", f"cacp rx1p padp {C_AC}", f"cacn rx1n padn {C_AC}",
                f"cpadp padp 0 {C_PAD}", f"cpadn padn 0 {C_PAD}"]

    def loop_drift(self, r):
        """The largest change of a hold or loop node's mean from the PRBS period before the last to the last."""
        t, per = r["time"], 127 * UI

        def mean(y, a, b):
            k = (t >= a) & (t < b)
            return float(np.mean(y[k]))
        return max(abs(mean(r[f"v(xfe.{n})"], t[-1] - per, t[-1]) - mean(r[f"v(xfe.{n})"], t[-1] - 2 * per,
                                                                           t[-1] - per)) for n in self.slow())

    def front_end(self, bits, t_stop, name="fe", samplers=False):
        """TX, channel and fogrx_rxfe, launch at 0, the limiter loaded by the four samplers' input capacitance
        (samplers=True: four fogrx_sa on ideal clocks); the loops start from self.ic when it holds a previous
        run's state."""
        v = self.vdd
        lines = [f"* fogrx lane bench, {self.corner}, front end settling run",
                 f".include {self.hdr}", f".include {self.cells}",
                 *spice.levels("fogrx_rxfe"),
                 f".include {budget.channel_spice(self.wd)}",
                 "vvdd vdd 0 {vdd}", "iref vdd iref 100u", OPTIONS] + self.tx_lines(bits, 0.0)
        lines += code_lines("b", self.boost_code, 3, v) + code_lines("trim", self.trim, 5, v)
        lines += ["vpcsel pc_sel 0 0", "vpccal pc_cal 0 0", "vpck pcmp_ck 0 0",
                  "xfe padp padn iref b2 b1 b0 pc_sel pc_cal trim4 trim3 trim2 trim1 trim0 pcmp_ck pcmp_q "
                  "fop fon lop lon ib_vco vdd 0 fogrx_rxfe",
                  "cw_fop fop 0 {wire_ffe_out}", "cw_fon fon 0 {wire_ffe_out}", "cw_lop lop 0 {wire_net}",
                  "cw_lon lon 0 {wire_net}", "cw_pq pcmp_q 0 {wire_net}", "rib ib_vco 0 15k   $ bench load in place of the vco's ib diode"]
        for k, ph in enumerate((0, 90, 180, 270)):
            d = ph / 360 * 2 * UI
            lines.append(f"vc{k} c{k} 0 pulse(0 {v} {d:.4e} 50p 50p {UI - 50e-12:.4e} {2 * UI:.4e})")
            if samplers:
                lines += [f"xs{k} lop lon c{k} q{k} qb{k} vdd 0 fogrx_sa", f"cq{k} q{k} 0 {{wire_net}}"]
            else:
                lines.append(f"cc{k} c{k} 0 {C_CK_DUMMY} $ dummy load of the ideal clock (see C_CK_DUMMY)")
        if not samplers:
            lines += [f"csa_p lop 0 {C_SA_IN} $ four sampler inputs (gate capacitance)",
                      f"csa_n lon 0 {C_SA_IN} $ four sampler inputs (gate capacitance)"]
        if self.ic:
            lines.append(".ic " + " ".join(f"v(xfe.{n})={v:.5f}" for n, v in self.ic.items()))
        saves = ["v(fop)", "v(fon)", "v(lop)", "v(lon)"] + [f"v(xfe.{n})" for n in self.slow()]
        lines += [".control", "set num_threads=1", "save " + " ".join(saves),
                  f"tran {TSTEP} {t_stop:.4e} 0 {TSTEP}", f"write {name}.raw", ".endc", ".end"]
        spice.run("\n".join(lines) + "\n", self.wd, name)
        r = spice.read_raw(self.wd / f"{name}.raw")
        return {k.lower(): v for k, v in r.items()}

    # ---- step 3: the ring's start, characterised alone at lane loads and settings ----
    def ring_start(self):
        """ck0's rising edges from the lane's ring .ic: the ring, its eleven buffers and their lane loads, the
        bias cell with its other outputs into 0.7 V sinks, the lane's options and step; up = dn = 0 (no data
        reaches alex before the launch's first bits). Returns (first usable ck0 rising edge, mean period)."""
        v = self.vdd
        lines = [f"* fogrx lane bench, {self.corner}, ring start (ring and buffers at lane loads)",
                 f".include {self.hdr}", f".include {self.cells}",
                 *spice.levels(*(["fogrx_rxfe"] if self.die is not None else []), "fogrx_clkgen"),
                 "vvdd vdd 0 {vdd}", "iref vdd iref 100u", OPTIONS]
        if self.die is not None:        # a die: the front end first, as the lane orders its instances
            import vco
            lines += vco.front_end_lines(v)
        else:
            lines += ["xbias iref ib_ffe ib_la ib_bdet ib_sqr0 ib_sqr1 ib_vco vdd 0 fogrx_bias"]
            lines += [f"vsink_{x} {x} 0 0.7" for x in ("ib_ffe", "ib_la", "ib_bdet", "ib_sqr0", "ib_sqr1")]
        lines += ["cw_ib6 ib_vco 0 {wire_net}", "vup up 0 0", "vdn dn 0 0",
                  "cw_up up 0 {wire_net}", "cw_dn dn 0 {wire_net}"]
        lines += code_lines("band", self.band, 4, v) + code_lines("icode", self.icode, 8, v) + RING_LINES
        for ck in ("ck0", "ck90", "ck180", "ck270"):
            lines += [f"cw_{ck} {ck} 0 {{wire_clock}}", f"cl_{ck} {ck} 0 {CAP_SAMPLER_CK}"]
        lines += ["cw_ckw ckw 0 {wire_clock}", f"cl_ckw ckw 0 {CAP_CKW}",
                  self.ring_ic("")]
        lines += [".control", "set num_threads=1", "save v(ck0)",
                  f"tran {TSTEP} {RING_RUN:.4e} 0 {TSTEP}", "write ring.raw", ".endc", ".end"]
        spice.run("\n".join(lines) + "\n", self.wd, "ring")
        r = {k.lower(): x for k, x in spice.read_raw(self.wd / "ring.raw").items()}
        ck0 = self.rising(r["time"], r["v(ck0)"], v / 2)
        ck0 = ck0[ck0 > 0.3e-9]                      # the first edge is the .ic snapshot's own
        if len(ck0) < 4:
            raise RuntimeError("the ring did not start: fewer than 4 ck0 edges in the ring-start run")
        period = float(np.mean(np.diff(ck0[-4:])))
        return float(ck0[1]), period

    @staticmethod
    def crossing_phase(t, v, t_launch, t_from, t_to):
        """Circular mean (in UI, 0..1) of the zero crossings of v against the transmit clock."""
        a, b = v[:-1], v[1:]
        k = np.nonzero((np.sign(a) != np.sign(b)) & (t[:-1] > t_from) & (t[:-1] < t_to))[0]
        tc = t[k] + (t[k + 1] - t[k]) * (-a[k]) / (b[k] - a[k])
        ang = 2 * np.pi * (((tc - t_launch) / UI) % 1.0)
        return (np.angle(np.mean(np.exp(1j * ang))) / (2 * np.pi)) % 1.0, len(tc)

    def run(self):
        c0 = cpu_seconds()
        self.codes()
        c1 = cpu_seconds()
        tx = measure.prbs7(127 * 4)
        import budget
        t_chan = budget.pulse_peak_delay()   # TX bit centre to the received pulse peak at the pad
        # ---- step 2: the front end settled on the data; while its loops still move by more than FE_DRIFT_MV
        # between its last two PRBS periods, one more run continues from their state (at most FE_MORE_RUNS) ----
        self.ic = {}
        self.fe_samplers = self.behav         # the stand-in samplers are cheap: the behavioural lane keeps them
        for k in range(1 + FE_MORE_RUNS):
            n_ui = FE_SETTLE_UI if k == 0 else FE_MORE_UI
            name = "fe" if k == 0 else f"fe{k}"
            try:
                r = self.front_end(tx, t_chan + n_ui * UI, name=name, samplers=self.fe_samplers)
            except RuntimeError:
                if self.fe_samplers or self.behav:
                    raise
                self.fe_samplers = True       # the run without the samplers stopped: once more with them
                r = self.front_end(tx, t_chan + n_ui * UI, name=name, samplers=True)
            t = r["time"]
            last = t > t[-1] - 20e-9
            self.ic = {n: float(np.mean(r[f"v(xfe.{n})"][last])) for n in self.slow()}
            if not self.slow():
                break
            drift = self.loop_drift(r)
            if drift < FE_DRIFT_MV * 1e-3:
                break
        if self.slow():
            print(f"fe_samplers = {int(self.fe_samplers)}")
            print(f"fe_runs = {k + 1}")
            print(f"fe_loop_drift_mv = {drift * 1e3:.2f}")
        vla = r["v(lop)"] - r["v(lon)"]
        c_fe, _ = self.crossing_phase(t, vla, 0.0, t[-1] - 100 * UI, t[-1])
        amp = np.percentile(np.abs(vla[last]), 95) * 2
        print(f"fe_settled_la_vppd = {amp:.4f}")
        if "vsw" in self.ic:
            print(f"fe_settled_vsw_v = {self.ic['vsw']:.4f}")
        print(f"fe_crossing_phase_ui = {c_fe:.3f}")
        c2 = cpu_seconds()
        # ---- step 3: the launch from the characterised delays: the ring's ck0 edges from its .ic start and
        # the limiter's mean crossing; the ck0 edge a few bits after the data arrives meets a bit centre ----
        ck_first, period = self.ring_start()
        print(f"ring_start_period_ps = {period * 1e12:.2f}")
        t_arrive = t_chan + 4 * UI
        n = int(np.ceil((t_arrive - ck_first) / period))
        target = ck_first + n * period
        # START_PHASE_UI (make sweeps only): the launch earlier by that much, so ck0 meets the data that far after
        # the bit centre (start_phase_ui then reads it back); unset, the offset is 0.0 and nothing else changes
        offset = START_PHASE_UI
        if offset is not None:
            print(f"start_offset_ui = {offset:.4f}")
        t_launch = (target - (c_fe + 0.5 + (offset or 0.0)) * UI) % UI
        # a short channel (make sweeps, 0.5x) brings the data before the ring's free window holds three ck0 edges:
        # launch whole UIs later (the sampling instants keep their place against the bit centres); at the
        # specification's channel the window already holds them and nothing moves
        while t_launch + t_chan - UI < RING_FREE_FROM + 2.5 * period:
            t_launch += UI
        c3 = cpu_seconds()
        # ---- step 4: the lane, one transient from the trained state ----
        t_pad0 = t_launch + UI / 2 + t_chan
        t_stop = t_pad0 + LANE_UI * UI
        self.t_pd_on = t_launch + t_chan - UI        # the end of the window where f_lane is measured
        r = self.simulate(tx, t_launch, t_stop, name="lane")
        c4 = cpu_seconds()
        self.measure(r, tx, t_launch, t_chan)
        self.model_errors()
        self.replay(r)
        c5 = cpu_seconds()
        print(f"cpu_codes_s = {c1 - c0:.1f}")
        print(f"cpu_fe_s = {c2 - c1:.1f}")
        print(f"cpu_ring_s = {c3 - c2:.1f}")
        print(f"cpu_lane_s = {c4 - c3:.1f}")
        print(f"cpu_s = {c5:.1f}")
        if self.failed:
            raise SystemExit("not measured: " + ", ".join(self.failed))

    def measure(self, r, tx, t_launch, t_chan):
        t = r["time"]
        vdd = self.vdd
        vla = r["v(xlane.lop)"] - r["v(xlane.lon)"]
        t_pad0 = t_launch + UI / 2 + t_chan             # first bit's centre at the pad
        t_chk = t_pad0 + SETTLE_UI * UI
        ck0 = self.rising(t, r["v(xlane.ck0)"], vdd / 2)
        # the ring's own frequency in the lane, before any data reaches the phase detector (no votes yet), against
        # 625 MHz: the trained codes' error, not corrected (design review L8)
        free = ck0[(ck0 > RING_FREE_FROM) & (ck0 < t_launch + t_chan - UI)]
        if len(free) < 3:
            raise RuntimeError("too few ck0 edges before the data arrives to measure the ring's frequency")
        f_lane = (len(free) - 1) / (free[-1] - free[0])
        print(f"f_lane_mhz = {f_lane / 1e6:.3f}")
        print(f"f_residual_pct = {(f_lane / 625e6 - 1) * 100:.3f}")
        # start phase: the first ck0 edges after the data reaches the limiter, against the bit centres there
        # (half a UI from the limiter output's mean crossing over the checked bits, where the loop locks)
        c, _ = self.crossing_phase(t, vla, t_launch, t_chk, t_chk + CHECK_BITS * UI)
        ph_all = (((ck0 - t_launch) / UI - (c + 0.5)) + 0.5) % 1.0 - 0.5
        first = (ck0 > t_pad0 + UI) & (ck0 < t_pad0 + 5 * UI)
        print(f"start_phase_ui = {np.max(np.abs(ph_all[first])):.3f}")
        during = (ck0 > t_chk) & (ck0 < t_chk + CHECK_BITS * UI)
        lock = np.angle(np.mean(np.exp(2j * np.pi * ph_all[during]))) / (2 * np.pi)
        print(f"lock_phase_ui = {lock:.3f}")
        print(f"lock_phase_pp_ui = {np.ptp(ph_all[during]):.3f}")
        # words and their alignment to the transmitted sequence
        words = self.words(r)
        rx = []
        for tw, d in words:
            rx.extend(d)
        rx = np.array(rx, dtype=int)
        wtimes = np.repeat([tw for tw, _ in words], 10)
        # align on the later half (after settling), then keep bits that were at the pad after 40 UI of settling
        late = wtimes > t_pad0 + (SETTLE_UI + 24) * UI
        if late.sum() < 40:
            raise RuntimeError("too few words after settling to align")
        i0 = int(np.argmax(late))
        shift, _, _ = measure.align(rx[i0:], tx, max_shift=len(tx) - 1)
        # the sequence repeats every 127 bits: take the repeat that fits the word's time (its first bit was at the
        # pad some 10 to 24 UI before the word was valid, and the word clock rises about 4 UI after that)
        est = (wtimes[i0] - t_pad0) / UI - 18
        shift += 127 * int(round((est - shift) / 127))
        tx_index = np.arange(len(rx)) - i0 + shift
        keep = (tx_index >= SETTLE_UI) & (tx_index < len(tx))
        # whole words only: a word whose first bit is kept
        idx = np.nonzero(keep)[0]
        idx = idx[idx >= (idx[0] + (10 - idx[0] % 10) % 10)] if len(idx) else idx
        checked = rx[idx]
        errors = int(np.sum(checked != tx[tx_index[idx]]))
        print(f"bits_checked = {len(idx)}")
        print(f"errors = {errors}")
        print(f"align_shift = {shift}")
        # edge samples from the e words: vote balance and pairing with the data bits (design review R1, bit order)
        ewords = self.words(r, "e")
        first_word = int(idx[0] // 10) if len(idx) else 0
        self.first_word, self.word_list = first_word, words
        up, dn, pairing = self.votes(words, ewords, first_word)
        print(f"votes_up = {up}")
        print(f"votes_dn = {dn}")
        print(f"edge_pairing_errors = {pairing}")
        self.words_csv = self.wd / "words.csv"
        with open(self.words_csv, "w") as fh:
            fh.write("# generated by benches/lane.py: words at each wclk rising edge, d[0..9] then e[0..9]\n")
            for (tw, dw), (_, ew) in zip(words, ewords):
                fh.write(f"{tw:.6e}," + ",".join(map(str, dw + ew)) + "\n")
        # eye at the equaliser output over the checked bits
        veq = r["v(xlane.fop)"] - r["v(xlane.fon)"]
        k_lo, k_hi = int(tx_index[idx].min()), int(tx_index[idx].max()) + 1
        delays = np.arange(t_chan - 2 * UI, t_chan + 4 * UI, UI / 64)
        eeq = measure.eye_search(t, veq, t_launch + k_lo * UI, UI, tx[k_lo:k_hi], delays)
        self.eye = (eeq.height, eeq.width, k_lo, k_hi)
        print(f"eye_height_mv = {eeq.height * 1e3:.2f}")
        print(f"eye_width_ui = {eeq.width:.3f}")
        # latency: first bit's centre at the pad to its word valid at the demux outputs
        lat, setup, hold = self.latency(r, words, tx_index, t_pad0)
        print(f"latency_ui = {lat / UI:.3f}")
        print(f"word_setup_ps = {setup * 1e12:.1f}")
        print(f"word_hold_ps = {hold * 1e12:.1f}")
        # energy over the checked bits' span at the pad
        ta, tb = t_pad0 + k_lo * UI, t_pad0 + k_hi * UI
        e = measure.energy_pj_per_bit(t, -r["i(vvdd)"], vdd, ta, tb, RATE)
        print(f"energy_pj_per_bit = {e:.3f}")
        print(f"idd_ma = {e * 1e-12 * RATE / vdd * 1e3:.3f}")

    # ---- model against transistors (the specification: within 20 % at each corner) ----
    def model_errors(self):
        if self.behav:
            return
        if self.model is None:
            print("# model eye: not compared (STAND-IN codes: model/characterise.py or model/train.py missing)")
            self.failed += ["model_eye_height_err_pct", "model_eye_width_err_pct"]
            return
        import train
        sub, params, _ = self.model
        me = train.model_eye(sub, params, self.boost_code)
        h_m, w_m = me["height_mv"] * 1e-3, me["width_ui"]
        h_t, w_t = self.eye[0], self.eye[1]
        print(f"model_eye_height_mv = {h_m * 1e3:.2f}")
        print(f"model_eye_width_ui = {w_m:.3f}")
        print(f"model_eye_height_err_pct = {abs(h_m - h_t) / h_t * 100:.2f}")
        print(f"model_eye_width_err_pct = {abs(w_m - w_t) / w_t * 100:.2f}")

    # ---- the words through the logic's CDR and PRBS checker (second reading of the plan, case 2) ----
    def replay(self, r):
        """The checked words (and the one before, for its edge) through the real fogrx_cdr and fogrx_prbs
        (tb/replay.py, Icarus). replay_prbs_errors is the logic checker's count. replay_vote_sign_errors: words
        whose net half-rate period vote in the RTL (n_up - n_dn) differs in sign from the transistor alex's
        up/dn over the same five periods, sampled once a ck0 period and aligned to the words by the best match
        (the only free choices: which instant in the period and which five periods; both bounded)."""
        if not (ROOT / "tb" / "replay.py").exists():
            print("# replay: not run (tb/replay.py missing)")
            self.failed += ["replay_vote_sign_errors", "replay_prbs_errors"]
            return
        sys.path.insert(0, str(ROOT / "tb"))
        import replay as rp
        rows = [l for l in self.words_csv.read_text().splitlines() if not l.startswith("#")]
        k0 = max(self.first_word - 1, 0)
        path = self.wd / "replay_words.csv"
        path.write_text("# generated by benches/lane.py: the checked words and the one before them, from words.csv\n"
                        + "\n".join(rows[k0:]) + "\n")
        fig = rp.replay(path, self.wd / "replay")
        rtl = {}
        for line in (self.wd / "replay" / "replay_votes.txt").read_text().splitlines():
            v = [int(x) for x in line.split()]
            rtl[v[0] + k0] = (v[3], v[4])                  # word index in words.csv: (n_up, n_dn)
        t = r["time"]
        vdd = self.vdd
        ck0 = self.rising(t, r["v(xlane.ck0)"], vdd / 2)
        per = float(np.median(np.diff(ck0)))
        wt = [tw for tw, _ in self.word_list]
        best = None
        for q in range(8):                                 # the sampling instant within the period
            ts = ck0 + q * per / 8
            hi_u = np.interp(ts, t, r["v(xlane.up)"]) > vdd / 2
            hi_d = np.interp(ts, t, r["v(xlane.dn)"]) > vdd / 2
            up, dn = (hi_u & ~hi_d).astype(int), (hi_d & ~hi_u).astype(int)   # both high: no change
            for off in range(-16, 5):                      # which five periods, from the word's capture edge
                match, sign_err, n = 0, 0, 0
                for k, (nu, nd) in rtl.items():
                    i = int(np.searchsorted(ck0, wt[k])) + off
                    if i < 0 or i + 5 > len(ck0):
                        continue
                    tu, td = int(up[i:i + 5].sum()), int(dn[i:i + 5].sum())
                    n += 1
                    match += (tu, td) == (nu, nd)
                    sign_err += np.sign(tu - td) != np.sign(nu - nd)
                if n and (best is None or match > best[0]):
                    best = (match, sign_err, n, q, off)
        if best is None:
            raise RuntimeError("replay: no word could be set against the lane's up/dn")
        match, sign_err, n, q, off = best
        print(f"replay_words = {fig['replay_words']}")
        print(f"replay_prbs_synced = {fig['replay_prbs_synced']}")
        if fig["replay_prbs_synced"]:
            print(f"replay_prbs_errors = {fig['replay_prbs_errors']}")
        else:
            # a checker that never synchronised verified nothing: every replayed bit counts as an error
            print("# replay: fogrx_prbs never synchronised on the lane's words: every replayed bit counted as an error")
            print(f"replay_prbs_errors = {10 * fig['replay_words']}")
        print(f"replay_vote_mismatch_words = {fig['replay_vote_mismatch_words']}")
        print(f"replay_vote_words = {n}")
        print(f"replay_vote_count_match_words = {match}")
        print(f"replay_vote_sign_errors = {int(sign_err)}")
        print(f"# replay: alex's up/dn sampled {q}/8 of a period after ck0, five periods from {off} ck0 edges "
              "after each word's capture edge")

    def latency(self, r, words, tx_index, t_pad0):
        """Word valid = the last demux output change after the load edge; setup/hold about the wclk edge."""
        t = r["time"]
        vdd = self.vdd
        ckw = self.rising(t, r["v(xlane.ckw)"], vdd / 2)
        load = r["v(xlane.load)"]
        load_edges = [te for te in ckw if np.interp(te - 50e-12, t, load) > vdd / 2]
        q = np.array([r[f"v(d{i})"] for i in range(10)] + [r[f"v(e{i})"] for i in range(10)])
        changes = []
        for row in q:
            s = (row > vdd / 2).astype(int)
            k = np.nonzero(np.diff(s))[0]
            changes.extend(t[k])
        changes = np.sort(np.array(changes))
        lats, setups, holds = [], [], []
        for n, (tw, d) in enumerate(words):
            prev = [le for le in load_edges if le < tw]
            if not prev:
                continue
            le = prev[-1]
            win = changes[(changes > le) & (changes < tw)]
            t_valid = win.max() if len(win) else le
            nxt = changes[changes > tw]
            setups.append(tw - t_valid)
            if len(nxt):
                holds.append(nxt[0] - tw)
            i = 10 * n
            if i < len(tx_index) and tx_index[i] >= SETTLE_UI:
                lats.append(t_valid - (t_pad0 + tx_index[i] * UI))
        if not lats:
            raise RuntimeError("no word to measure latency on")
        return max(lats), min(setups), min(holds) if holds else float("nan")


def plot_eye(folder, png):
    """Eye PNG of a finished lane run (its lane.sp and lane.raw): the equaliser output over the checked bits,
    folded on the transmit clock at the delay of the tallest eye. The launch is read back from the TX source."""
    import re
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import budget
    folder = Path(folder)
    deck = (folder / "lane.sp").read_text()
    pts = [float(x) for x in re.search(r"vtxp txp 0 pwl\(([^)]*)\)", deck).group(1).split()]
    t_launch = next(t for t, v in zip(pts[::2], pts[1::2]) if abs(v - TX_CM) > 1e-6) - TX_EDGE / 2
    r = {k.lower(): v for k, v in spice.read_raw(folder / "lane.raw").items()}
    t, veq = r["time"], r["v(xlane.fop)"] - r["v(xlane.fon)"]
    tx = measure.prbs7(127 * 4)
    t_chan = budget.pulse_peak_delay()
    k_lo, k_hi = SETTLE_UI, SETTLE_UI + CHECK_BITS
    delays = np.arange(t_chan - 2 * UI, t_chan + 4 * UI, UI / 64)
    e = measure.eye_search(t, veq, t_launch + k_lo * UI, UI, tx[k_lo:k_hi], delays)
    fig, ax = plt.subplots(figsize=(5, 3.4), dpi=100)
    x = np.linspace(-UI, UI, 161)
    for k in range(CHECK_BITS):
        tc = e.t0 + k * UI + e.phase
        ax.plot(x / UI, np.interp(tc + x, t, veq) * 1e3, color="tab:blue", lw=0.4, alpha=0.5)
    ax.axhline(0, color="k", lw=0.5)
    corner = folder.name
    ax.set_title(f"equaliser output, {CHECK_BITS} checked bits, {corner}: {e.height * 1e3:.0f} mV, {e.width:.2f} UI")
    ax.set_xlabel("time from the best phase (UI)")
    ax.set_ylabel("mV differential")
    ax.title.set_fontsize(8)
    fig.tight_layout()
    fig.savefig(png)
    print(f"eye plot written: {png}")


if __name__ == "__main__":
    if "--plot" in sys.argv:
        c = spice.corner()
        plot_eye(sys.argv[sys.argv.index("--plot") + 1], ROOT / "docs" / "plots" / f"eye_{c}.png")
    else:
        Lane(behavioural="--behavioural" in sys.argv).run()
