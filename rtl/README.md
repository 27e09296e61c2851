# fogrx logic (rtl/)

Synthesisable SystemVerilog for sky130_fd_sc_hd at 125 MHz: no initial blocks, no delays, no latches, one clock a
module except fogrx_fcount (the synchroniser's own crossing). Bench: `make logic` (`benches/logic.py`).

| file | clock | does |
|---|---|---|
| `fogrx_logic.sv` | both | the top: the lane's nets (docs/interfaces.md, "The logic and the model"), a register port, status |
| `fogrx_seq.sv` | refclk | training sequencer: band, trim, integral code, boost, verify, phase lock, PRBS check, lock |
| `fogrx_fcount.sv` | wclk → refclk | Gray-coded word-clock counter read through two flops |
| `fogrx_cdr.sv` | wclk | early/late votes from the word, integral accumulator → `icode`, preset by a toggle handshake; band tracking after lock (band step and icode re-centred on one edge) |
| `fogrx_prbs.sv` | wclk | PRBS7 generator, self-synchronising checker with loss of sync, error counter and its snapshot |
| `fogrx_regs.sv` | refclk | overrides, controls, read-back (map in its header) |
| `fogrx_rsync.sv` | one each | reset synchroniser (asynchronous assert, synchronous release) for refclk and wclk |

## Training (fogrx_seq), cycles of the 125 MHz reference

| state | what | cycles (normal) | limit, flag |
|---|---|---|---|
| START | `vco_start` high through reset and 16 cycles after, `pd_en` low | 16 | 64, `to_start` |
| RING | the ring runs | 32 | 64, `to_ring` |
| BAND | binary search on the 16 bands at icode 128 for bits 3 to 1: 64-cycle counts of wclk (target 64), ring slow keeps the bit; then the pick: band b \| 1 and its neighbour on the error's side counted over 256 cycles, the nearer kept. Beside it: the comparison's trim search (`pc_cal` = 1, boost 0, 5 windows MSB first) | ~760 | 1024, `to_band` |
| INT | redundant integral search: a trial moves icode by −(count − N) × (codes a count is worth: 14 at N = 128, 7 at N = 256, nominal LSB 0.055 %), count error clamped to ±15; trials: the band pick's 256-cycle count, then 128, then 256. Beside it: the boost search (code 0 up, one code a window of 64 cycles and two decision cycles, hold at `pcmp_q` = 1, `boost_unmet` at code 7 unmet) | ~420 | 2047, `to_int` |
| VERIFY | 256-cycle count: pass at \|count − 256\| ≤ 1 (within 0.8 %); else correct and count again, 3 counts, then `verify_fail` | ~266 | 1024, `to_verify` |
| PLOCK | `pd_en` high, integral path on (preset already loaded) | 160 | 1024, `to_plock` |
| PRBS | checker in sync, then 128 cycles without loss of sync, then no error | ~135 | 512, `to_prbs` |
| LOCK | `lock` = 1; loss of sync restarts (`lock_lost`); `trk` high (no band override): fogrx_cdr tracks drift by band steps | — | — |
| FAIL | stopped: `band_fail`, or `restart_limit` | — | — |

Normal training is about 1820 cycles, 14.6 µs (limit 20 µs; logic bench on the tt model, 175c0f3); one band retry 16.8 to
19.0 µs. An integral result whose top four bits are all ones
(zeros), after INT or after a VERIFY correction, steps the band up (down) and searches again from icode 128 (a
128-cycle first trial; when the band pick already counted that band, its count stands for the first two trials),
twice at most; a third rail, a rail at band 0 or 15, or a rail under a band override is
`band_fail` with no restart. A time-out, `verify_fail`, a failed PRBS check or `lock_lost` restarts from RING, twice
at most (`restart_limit`, then FAIL).

The power comparison's window is docs/interfaces.md's: W = 64 cycles and two decision cycles, the code changes at
cycle 0, `pc_sel` = 1 in cycles 25 to 65, `pcmp_ck` high in cycle 63, `pcmp_q` taken into a flop (`pq`) at the edge
that ends cycle 64 (the second after the strobe's; the comparator's latch holds q until the next strobe) and read
from it at the edge that ends cycle 65, which starts the next window's cycle 0. `pc_sel` and `pcmp_ck` are flops (the
comparator's clock must not glitch).

## Pipelining (125 MHz at the slow corner, ss_100C_1v60)

At 1.60 V and 100 C a sky130hd gate takes 0.1 to 1.2 ns and ABC's adders ripple at about 0.7 to 0.9 ns a bit, so a
cycle holds one adder and a little logic. Each stage below is a register of its own (docs/design-notes.md, the logic,
"Timing closure at the slow corner"):

| where | stages | latency against the single-cycle RTL before 8b21ef8 |
|---|---|---|
| fogrx_cdr, integral path | vote register (n_up, n_dn and their difference `dlt`), then the accumulator: acc + dlt, acc + dlt + the up hop's offset, acc + dlt + the down hop's, side by side, the hop tests and the rails choosing | none: the loop delay stays two words |
| fogrx_cdr, band steps | the up and down band steps of the band in force looked up a word ahead (`off_up`, `off_dn`, from `band_next`) | none |
| fogrx_cdr, live icode read-back | the copy `rb` steps toward the registered `icode` | one word |
| fogrx_prbs, checker | stage 1: flags' popcount and the long-run test (runs computed side by side, not bit-serial); stage 2: sync and the 16-bit count | one word (sync, count, `err_any`) |
| fogrx_seq, trials | TP_COUNT registers count − c0; TP_DIFF the count error; TP_CALC the clamped products, \|error\| and the tests; TP_CALC2 the pick and the codes' differences; TP_CALC3 the codes held to 0..255; TP_DONE decides from registers | four refclk cycles a trial |
| fogrx_seq, comparison | `pcmp_q` into a flop at the second edge after the strobe's, read one cycle later (the window's two decision cycles) | two cycles a window |
| fogrx_seq, `lock` | a flop after the state | one cycle |

## The second review's rules, and where each is shown

- **Word order** (d[0] oldest, e[i] between d[i] and d[i+1], e[9] before the next word's d[0]): fogrx_cdr's edge
  votes, late (e[i] = d[i+1]) up, early (e[i] = d[i]) down. The integral path adds half-rate period votes, as
  fogrx_alex acts on the ring: a period (d[2j] e[2j] d[2j+1] e[2j+1]) votes up when either edge is late and neither
  early. Shown by the word replay (`tb/replay.py`; known answers on `tests/cases/replay_words.csv`, and the lane's
  own words from `build/lane/CORNER/words.csv`) and by the logic bench's `cdr_integral_tracks` and
  `integral_centres`.
- **Band retry at either rail**: logic bench cases `rail_hi`, `rail_lo` (one step, then lock) and `rail_bound`
  (two steps, then `band_fail`, no livelock).
- **Redundant integral search**, closed by the 256-cycle VERIFY: logic bench `count_phase_sweep` (the reference
  started 0 to 7 ns late; every run locks with the ring verified within 0.8 % of 625 MHz on the model's own
  frequency).
- **Band for drift**: the band pick keeps the band whose 256-cycle count at mid icode is nearer 625 MHz, so the
  integral code ends nearest mid-range.
- **Band tracking after lock (design review L4)**: in LOCK (no band override, integral path on) fogrx_cdr steps the
  band one toward a rail when icode sits at ≥ 240 (≤ 15) for 16 words, and moves icode the other way by the band
  step in codes, D = 1 / (a + c S(band, icode)) from the ring's current ratios (fogrx_cdr's header), on the same
  wclk edge; from its first hop fogrx_cdr owns the band until the sequencer leaves LOCK or the band is overridden.
  `hold` and `ovr_icode` stop the hops (the integral path is off) and keep the tracked band. Shown by the logic
  bench's `drift_hot`, `drift_cold` (0.26 %/C, ±50 C at 5 C/us and a 30 mV supply step: two hops or more, lock
  held, no PRBS error, the step at a hop ≤ 0.35 %), `tracking_readback`, `no_hop_without_drift` and
  `tracking_known_answers` (tb/fogrx_cdr_tb.sv: fogrx_cdr alone, hops, hold, band limits, Gray read-backs); the model's
  drift runs over 27 to 125 C and 27 to −40 C at tt, ss, ff: `python3 model/train.py --params FILE --drift`.
- **pd_en low while counting** (R5): every bench run counts cycles where a count runs with `pd_en` high, or where
  `pd_en` is high in START to VERIFY (`pd_en_low_counting`).
- **A dead lane never checks clean** (R6): fogrx_prbs drops sync on a run of more than 7 equal bits (PRBS7's longest
  is 7), so all-zero words never sync and count as errors: `tb/fogrx_prbs_tb.sv` known answers and the logic
  bench's `dead_lane` case. `tests/faults/logic_prbs_sync.patch` removes the rule.

## Clock-domain crossings

| signal | from → to | how |
|---|---|---|
| wclk edge count | wclk → refclk | 10-bit Gray counter (flop), two flops, Gray to binary (fogrx_fcount) |
| icode preset | refclk → wclk | data held, toggle through two flops; the ack toggle back through two flops |
| `int_en`, `chk_en`, `lpbk` | refclk → wclk | two flops |
| PRBS `synced`, `err_any` | wclk → refclk | two flops (levels) |
| PRBS error count | wclk → refclk | snapshot on a request toggle, ack toggle back; read when ack = request |
| live icode (read-back) | wclk → refclk | a copy that follows the registered icode (one word behind it) by one code a word at most (so across a band hop of ~90 codes or a preset it walks, < 1 µs), Gray, two flops |
| tracked band, hop count (read-back) | wclk → refclk | Gray copies (a hop moves the band by one and the count by one: one bit each), two flops; `band_own` two flops |
| `trk` | refclk → wclk | two flops (in fogrx_cdr); the band mux in fogrx_logic also takes `trk` itself, so a restart returns the band to the sequencer with or without a word clock |
| sequencer's band → fogrx_cdr | refclk → wclk | sampled without a synchroniser: static from VERIFY on, ≥ 1.3 µs before `trk` rises (a max-delay path, as the preset) |
| `rst_n` | → each | fogrx_rsync in each domain |

The flow's constraints need: the two clocks asynchronous, max-delay (one refclk period) on the preset data, the
sequencer's band into fogrx_cdr (`band_seq_a`) and the snapshot data, and the words' input delays from the demux clock-to-q after the load strobe (design review R7).
