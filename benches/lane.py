"""lane bench: 2^7-1 PRBS from the transmitter through the channel to the 10-bit word, on transistors.

    python3 benches/lane.py                 (CORNER=tt by default; `make lane CORNER=ss`)
    python3 benches/lane.py --behavioural   (the same deck on benches/behav stand-ins)

Steps, each simulated in this call (benches share no results):
  1. Codes. Until the logic and the model exist, this stands in for training: the boost code is the one whose
     boost (this call's own eq characterisation) is nearest the boost the channel needs (model/budget.py), and the
     band and icode are those nearest 625 MHz in this call's own vco characterisation.
  2. Start phase (design review R1). A short run of the whole lane with the proportional path off gives the
     ring's ck0 edges from its .ic start and the data's best sampling phase at the limiter output; the
     transmitter's launch is then shifted so that a ck0 edge falls on a bit centre.
  3. The lane: TX (PRBS7, 50 ohm a side, 1.6 V open circuit = 800 mVppd matched, 150 ps 20-80 % edges), 200 fF at
     the far end, the channel, AC coupling (bench), 200 fF at each pad, fogrx_lane, 40 UI of settling, then at least
     127 checked bits.
Figures: bits_checked, errors, eye_height_mv, eye_width_ui (equaliser output), latency_ui, energy_pj_per_bit,
start_phase_ui, word_setup_ps, word_hold_ps, and the codes used.
"""
import os
import sys
import subprocess
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import spice      # noqa: E402
import measure    # noqa: E402

ROOT = spice.ROOT
UI = 800e-12
RATE = 1.0 / UI
SETTLE_UI = 40
FE_SETTLE_UI = 450     # the front end's settling run: the limiter's swing loop settles in 100 to 280 ns
CHECK_BITS = 127
TX_CM = 0.9            # transmitter common mode (the channel is AC-coupled at the receiver)
TX_SWING = 0.4         # per side, open circuit: 1.6 Vppd differential open circuit = 800 mVppd matched
TX_EDGE = 250e-12      # 0-100 % of a linear edge whose 20-80 % is 150 ps
C_PAD = "200f"
# Gear integration: the trapezoidal rule stopped on "timestep too small" at 126 ns in the ss lane
OPTIONS = ".options method=gear"
C_AC = "100n"          # board AC-coupling capacitor, tau = 100 nF x 100 ohm = 10 us >> the run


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

    # ---- step 1: the codes (stand-in for training) ----
    def codes(self):
        import budget
        need = float(budget.loss_db(budget.F_NYQ) - budget.loss_db(budget.F_LOW))
        if self.behav:
            boosts = {k: 20 * np.log10(1 + 0.35 * k * 2 * np.pi * 625e6 * 0.8e-9 /
                                        abs(1 + 2j * np.pi * 625e6 * 0.8e-9) / max(1 - 0.11 * k, 1e-3))
                      for k in range(8)}
            band, icode, f625 = 0, 128, 625.0
        else:
            boosts = self.eq_boosts()
            band, icode, f625 = self.vco_codes()
        code = min(boosts, key=lambda k: (abs(boosts[k] - need), -k))
        self.boost_code, self.band, self.icode = code, band, icode
        print(f"boost_needed_db = {need:.3f}")
        print(f"boost_code = {code}")
        print(f"boost_code_db = {boosts[code]:.3f}")
        print(f"band = {band}")
        print(f"icode = {icode}")
        print(f"f_start_mhz = {f625:.3f}")
        print("# codes: stand-in for training (nearest boost to the channel's need; band/icode nearest 625 MHz)")

    def eq_boosts(self):
        """Run the eq bench's characterisation afresh in a subfolder and read its per-code boost."""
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

    def vco_codes(self):
        """Band: each band at mid icode; icode: that band at 9 icodes, interpolated to 625 MHz (vco bench code)."""
        import vco
        sub = self.wd / "vco"
        sub.mkdir(exist_ok=True)
        t1 = vco.characterise(sub, bands=list(range(16)), icodes=[128])
        band = min(range(16), key=lambda b: abs(t1[(b, 128)] - 625e6))
        t2 = vco.characterise(sub, bands=[band], icodes=vco.ICODES)
        band, icode = vco.nearest_625(t2)
        self.f_of_icode = lambda i: float(np.interp(i, vco.ICODES, [t2[(band, k)] for k in vco.ICODES]))
        return band, icode, self.f_of_icode(icode) / 1e6

    # ---- the deck ----
    def deck(self, bits, t_launch, t_stop, pd_en, name):
        v = self.vdd
        code_bits = [(self.boost_code >> i) & 1 for i in (2, 1, 0)]
        band_bits = [(self.band >> i) & 1 for i in (3, 2, 1, 0)]
        ic_bits = [(self.icode >> i) & 1 for i in range(7, -1, -1)]
        lines = [f"* fogrx lane bench, {self.corner}, {name}",
                 f".include {self.hdr}", f".include {self.cells}",
                 f".include {ROOT / 'cells' / 'fogrx_rxfe.spice'}",
                 f".include {ROOT / 'cells' / 'fogrx_lane.spice'}",
                 f".include {ROOT / 'model' / 'channel.spice'}",
                 "vvdd vdd 0 {vdd}",
                 "iref vdd iref 100u", OPTIONS] + self.tx_lines(bits, t_launch)
        for n, b in zip(("b2", "b1", "b0"), code_bits):
            lines.append(f"v{n} {n} 0 {v if b else 0}")
        for i, b in zip((3, 2, 1, 0), band_bits):
            lines.append(f"vband{i} band{i} 0 {v if b else 0}")
        for i, b in zip(range(7, -1, -1), ic_bits):
            lines.append(f"vicode{i} icode{i} 0 {v if b else 0}")
        lines.append(f"vpden pd_en 0 {v if pd_en else 0}")
        lines.append("vpck pcmp_ck 0 0")
        words = " ".join(f"d{i}" for i in range(10)) + " " + " ".join(f"e{i}" for i in range(10))
        lines.append("xlane padp padn iref b2 b1 b0 band3 band2 band1 band0 "
                     + " ".join(f"icode{i}" for i in range(7, -1, -1))
                     + f" pd_en pcmp_ck pcmp_q wclk {words} vdd 0 fogrx_lane")
        lines.append(self.ring_ic())
        saves = ["v(padp)", "v(padn)", "v(xlane.fop)", "v(xlane.fon)", "v(xlane.lop)", "v(xlane.lon)",
                 "v(xlane.ck0)", "v(xlane.ckw)", "v(xlane.load)", "v(wclk)", "v(xlane.up)", "v(xlane.dn)",
                 "i(vvdd)"] + [f"v({w})" for w in words.split()]
        lines += [".control", "set num_threads=1", "save " + " ".join(saves),
                  f"tran 20p {t_stop:.4e} 0 20p", f"write {name}.raw", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def ring_ic(self):
        """The trained state: the ring's start snapshot, and the front end's loops as the settling run left them."""
        fe = " ".join(f"v(xlane.xfe.{n})={v:.5f}" for n, v in self.ic.items() if not n.startswith("pwr")) + \
            " " + " ".join(f"v(xlane.{n})={v:.5f}" for n, v in self.ic.items() if n.startswith("pwr"))
        if self.behav:
            return ".ic v(xlane.xvco.ph)=0"
        import vco
        return ".ic " + " ".join(f"v(xlane.{n})={self.vdd * b:g}" for n, b in vco.IC.items()) + "\n.ic " + fe

    def simulate(self, bits, t_launch, t_stop, pd_en, name, quiet=False):
        spice.run(self.deck([] if quiet else bits, t_launch, t_stop, pd_en, name), self.wd, name)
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
        """Alexander votes read from the words (the cell interfaces: sampling, bit order and the word): at each data transition
        d[i] != d[i+1], e[i] = d[i+1] is a late vote (up), e[i] = d[i] an early one (dn); where d[i] = d[i+1] the
        edge sample must equal them, or e is paired with the wrong data bits (pairing_errors)."""
        d = np.concatenate([w for _, w in words[first:]])
        e = np.concatenate([w for _, w in ewords[first:]])
        n = len(d) - 1
        tr = d[:n] != d[1:n + 1]
        up = int(np.sum(tr & (e[:n] == d[1:n + 1])))
        dn = int(np.sum(tr & (e[:n] == d[:n])))
        pairing = int(np.sum(~tr & (e[:n] != d[:n])))
        return up, dn, pairing

    # ---- step 2a: the front end settled on the data (its loops' trained state, the data's timing) ----
    SLOW = ["xbdet.pk", "vsw", "xla.pk", "xla.vctl", "xla.oz"]   # hold and loop capacitors of bdet and la

    def slow(self):
        return [] if self.behav else self.SLOW

    def tx_lines(self, bits, t_launch):
        pts = tx_pwl(bits, t_launch, TX_SWING)
        return [pwl_text("txp", "txp", pts, TX_CM, +1), pwl_text("txn", "txn", pts, TX_CM, -1),
                "rtxp txp tx1p 50", "rtxn txn tx1n 50", f"ctxp tx1p 0 {C_PAD}", f"ctxn tx1n 0 {C_PAD}",
                "xch tx1p tx1n rx1p rx1n fogrx_channel", f"cacp rx1p padp {C_AC}", f"cacn rx1n padn {C_AC}",
                f"cpadp padp 0 {C_PAD}", f"cpadn padn 0 {C_PAD}"]

    def front_end(self, bits, t_stop):
        """TX, channel and fogrx_rxfe with four fogrx_sa on the limiter (ideal clocks), launch at 0."""
        v = self.vdd
        lines = [f"* fogrx lane bench, {self.corner}, front end settling run",
                 f".include {self.hdr}", f".include {self.cells}",
                 f".include {ROOT / 'cells' / 'fogrx_rxfe.spice'}",
                 f".include {ROOT / 'model' / 'channel.spice'}",
                 "vvdd vdd 0 {vdd}", "iref vdd iref 100u", OPTIONS] + self.tx_lines(bits, 0.0)
        for n, k in zip(("b2", "b1", "b0"), (2, 1, 0)):
            lines.append(f"v{n} {n} 0 {v if (self.boost_code >> k) & 1 else 0}")
        lines += ["xfe padp padn iref b2 b1 b0 fop fon lop lon pwr_eq pwr_la ib_vco vdd 0 fogrx_rxfe",
                  "cw_fop fop 0 20f", "cw_fon fon 0 20f", "cw_lop lop 0 10f", "cw_lon lon 0 10f",
                  "rib ib_vco 0 15k   $ bench load in place of the vco's ib diode"]
        for k, ph in enumerate((0, 90, 180, 270)):
            d = ph / 360 * 2 * UI
            lines += [f"vc{k} c{k} 0 pulse(0 {v} {d:.4e} 50p 50p {UI - 50e-12:.4e} {2 * UI:.4e})",
                      f"xs{k} lop lon c{k} q{k} qb{k} vdd 0 fogrx_sa", f"cq{k} q{k} 0 10f"]
        saves = ["v(fop)", "v(fon)", "v(lop)", "v(lon)", "v(pwr_eq)", "v(pwr_la)"] + \
            [f"v(xfe.{n})" for n in self.slow()]
        lines += [".control", "set num_threads=1", "save " + " ".join(saves),
                  f"tran 20p {t_stop:.4e} 0 20p", "write fe.raw", ".endc", ".end"]
        spice.run("\n".join(lines) + "\n", self.wd, "fe")
        r = spice.read_raw(self.wd / "fe.raw")
        return {k.lower(): v for k, v in r.items()}

    @staticmethod
    def crossing_phase(t, v, t_launch, t_from, t_to):
        """Circular mean (in UI, 0..1) of the zero crossings of v against the transmit clock."""
        a, b = v[:-1], v[1:]
        k = np.nonzero((np.sign(a) != np.sign(b)) & (t[:-1] > t_from) & (t[:-1] < t_to))[0]
        tc = t[k] + (t[k + 1] - t[k]) * (-a[k]) / (b[k] - a[k])
        ang = 2 * np.pi * (((tc - t_launch) / UI) % 1.0)
        return (np.angle(np.mean(np.exp(1j * ang))) / (2 * np.pi)) % 1.0, len(tc)

    def run(self):
        self.codes()
        tx = measure.prbs7(127 * 4)
        import budget
        t_chan = budget.pulse_peak_delay()   # TX bit centre to the received pulse peak at the pad
        t_fe = t_chan + FE_SETTLE_UI * UI
        r = self.front_end(tx, t_fe)
        t = r["time"]
        last = t > t[-1] - 20e-9
        self.ic = {n: float(np.mean(r[f"v(xfe.{n})"][last])) for n in self.slow()}
        self.ic["pwr_eq"] = float(np.mean(r["v(pwr_eq)"][last]))
        self.ic["pwr_la"] = float(np.mean(r["v(pwr_la)"][last]))
        vla = r["v(lop)"] - r["v(lon)"]
        c_fe, _ = self.crossing_phase(t, vla, 0.0, t[-1] - 100 * UI, t[-1])
        amp = np.percentile(np.abs(vla[last]), 95) * 2
        print(f"fe_settled_la_vppd = {amp:.4f}")
        if "vsw" in self.ic:
            print(f"fe_settled_vsw_v = {self.ic['vsw']:.4f}")
        print(f"fe_crossing_phase_ui = {c_fe:.3f}")
        # ---- step 2b: the ring in the lane from its .ic (proportional path off, no data yet) ----
        t_short = 10e-9
        r = self.simulate(tx, 0.0, t_short, pd_en=False, name="start", quiet=True)
        t = r["time"]
        ck0 = self.rising(t, r["v(xlane.ck0)"], self.vdd / 2)
        ck0 = ck0[ck0 > 1e-9]
        if len(ck0) < 4:
            raise RuntimeError("the ring did not start: fewer than 4 ck0 edges in the start run")
        period = float(np.median(np.diff(ck0[1:])))
        f_lane = 1.0 / period
        print(f"ring_period_ps = {period * 1e12:.2f}")
        print(f"f_start_run_mhz = {f_lane / 1e6:.3f}")
        # the ring in the lane (its real loads and bias) against the vco characterisation: correct icode by the
        # characterised slope, so the residual frequency error the CDR must pull is small (design review R1)
        if not self.behav:
            f_char = self.f_of_icode(self.icode)
            lo, hi = max(self.icode - 16, 0), min(self.icode + 16, 255)
            slope = (self.f_of_icode(hi) - self.f_of_icode(lo)) / (hi - lo)
            target_char = f_char * 625e6 / f_lane      # the characterised f that gives 625 MHz in the lane
            new = min(max(int(round(self.icode + (target_char - f_char) / slope)), 0), 255)
            period *= self.f_of_icode(self.icode) / self.f_of_icode(new)
            print(f"icode_corrected = {new}")
            print(f"f_residual_pct = {(1.0 / period / 625e6 - 1) * 100:.3f}")
            self.icode = new
        # ---- step 2c: the launch: the ck0 edge predicted a few bits after the data arrives meets a bit centre
        # (half a UI from the limiter output's mean crossing, where the Alexander loop locks) ----
        t_arrive = t_chan + 4 * UI
        n = int(np.ceil((t_arrive - ck0[1]) / period))
        target = ck0[1] + n * period
        t_launch = (target - (c_fe + 0.5) * UI) % UI
        # ---- step 3: the lane ----
        total_ui = SETTLE_UI + CHECK_BITS + 24 + 20
        t_stop = t_launch + t_chan + total_ui * UI
        r = self.simulate(tx, t_launch, t_stop, pd_en=True, name="lane")
        self.measure(r, tx, t_launch, t_chan)

    def measure(self, r, tx, t_launch, t_chan):
        t = r["time"]
        vdd = self.vdd
        # start phase: the first two ck0 edges after the data reaches the limiter, against the bit centres there
        # (half a UI from the limiter output's mean crossing over the checked bits, where the loop locks)
        vla = r["v(xlane.lop)"] - r["v(xlane.lon)"]
        t_pad0 = t_launch + UI / 2 + t_chan             # first bit's centre at the pad
        t_chk = t_pad0 + SETTLE_UI * UI
        c, _ = self.crossing_phase(t, vla, t_launch, t_chk, t_chk + CHECK_BITS * UI)
        ck0 = self.rising(t, r["v(xlane.ck0)"], vdd / 2)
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
        up, dn, pairing = self.votes(words, ewords, first_word)
        print(f"votes_up = {up}")
        print(f"votes_dn = {dn}")
        print(f"edge_pairing_errors = {pairing}")
        with open(self.wd / "words.csv", "w") as fh:
            fh.write("# generated by benches/lane.py: words at each wclk rising edge, d[0..9] then e[0..9]\n")
            for (tw, dw), (_, ew) in zip(words, ewords):
                fh.write(f"{tw:.6e}," + ",".join(map(str, dw + ew)) + "\n")
        # eye at the equaliser output over the checked bits
        veq = r["v(xlane.fop)"] - r["v(xlane.fon)"]
        k_lo, k_hi = int(tx_index[idx].min()), int(tx_index[idx].max()) + 1
        delays = np.arange(t_chan - 2 * UI, t_chan + 4 * UI, UI / 64)
        eeq = measure.eye_search(t, veq, t_launch + k_lo * UI, UI, tx[k_lo:k_hi], delays)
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
