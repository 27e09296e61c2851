# fogrx_sqr and fogrx_bias: design notes

Runs: `CORNER=tt python3 benches/check_sqr.py` (and ss, ff); scratch studies named below were one-off decks on the
same header and cells.

## fogrx_bias

- First cut (NMOS mirror L = 2 um, PMOS mirror w=40 l=1): outputs 48.0 uA at tt (-3.9%). Cause: the PMOS
  threshold is ~1.0 V here, so the PMOS reference's gate sat at 0.62 V and the NMOS copy XMN1 at Vds 0.30 V against
  its diode's 0.75 V, near the edge of saturation. Fix: PMOS mirror widened to w=80 (Vdsat 0.13 V, gate 0.68 V),
  NMOS mirror at L = 4 um for output resistance: 49.0 uA at tt, 48.8 at ss, 49.1 at ff, flat to 0.1% over pin
  0.3 to 1.2 V (check_sqr, bias deck, all three corners).

## fogrx_sqr

1. Grounded-source pair (XM1/XM2 to vss) + half-size replica on the gate mean + fixed I0 (first commit).
   Gain 5.8 V/V^2 and steady-state CM sensitivity 0 (AC coupling), but a -100 mV CM step moved pwr by +94 mV
   (144% of the 300 mVppd power term) and still 69 mV 500 ns later (check_sqr, tt). Cause: the pedestal
   (100 uA) moves ~55% with 100 mV at the gates and was cancelled only through mirrors at different Vds; and the
   CM path of the coupling network (R_b/2 x 2 C_c) was 500 ns. Fix: pair and replica share one tail, so the
   gate CM only moves their common source.
2. Shared tail with a fixed pedestal subtraction (I_pair - I_sub): static CM sensitivity ~6 mV per 100 mV
   (DC study: caps shorted, gates driven, tt). Cause: the tail's ro (V_S follows the gate CM); L = 8 or 16 um and
   a cascode with an ideal gate (V_S only ~0.4 V) did not help enough. Fix: output I_pair - I_rep (the replica is
   the same devices on the gate mean), in which the tail current itself cancels.
3. Same, replica drawn as one multi-finger device (w=12 nf=6) against pair devices w=2 nf=1: residual
   3.4 mV per 100 mV. Cause: the kit model's threshold terms use the total width (delvto has 1/w terms), so a
   "3x" device is not three pair devices. Fix: every ratioed device pair is built from identical unit
   instances (pair/replica units, PMOS load units): residual 0.2 mV per 100 mV at zero input (DC study, tt).
4. Bin failure: nfet w=4 l=1 nf=2 (2 um fingers at L = 1) aborts with "Dsub = -0.197 is negative" (BSIM4
   parameter check), w=4 l=0.9 nf=2 too. Use 3 um or wider fingers at L = 1, or L = 0.5.
5. Fast CM step still gave a -186 mV, then -31 mV peak (1 ns edge, 100 mV; a 20 ns ramp gave nearly the same).
   Cause: the replica gate gcm lags the gates by (R_m/2) C(gcm); the split then moves. Fixes, each run at tt:
   gate units L = 1 -> 0.5 um (gate area /4), R_m 500 -> 95 kOhm with C_c 1 -> 2.9 pF (same diff corner),
   replica 6 -> 2 units (I_pair - I_rep needs no more): -7 mV per 100 mV step, 8% of the power term.
6. tau came out 50 ns with C_L 0.67 pF: the mirrors' ro is in parallel with R_L (R_eff ~ 70 kOhm). C_L raised
   to 1.1 pF: tau 79 ns at tt.
7. Not fixed: random mismatch. check_sqr's mc deck (12 instances, kit mismatch switch on, fixed seed) gives
   sigma(pwr0) ~ 65 mV at tt and a gain sigma of ~4%: two instances differ by ~34% of the la power term
   (375 mVppd) per sigma, against a design-review budget of 1/3 of an adjacent-code step (a few % of power).
   Cause: the output is a small difference of two 18.75 uA pedestals (plus I_fix) into ~100 kOhm; the
   signal/pedestal ratio of a square-law pair is vd^2 / (4 Vov^2) ~ 0.3 at the la level, so any device mismatch
   of sigma_rel shows as ~sigma_rel / 0.3 of power. Four times the pair/replica area only took the DC-study
   sigma from 88 to 69 mV (the mirrors and I_fix carry the rest). Area cannot close a 10x gap; the comparison
   needs offset and gain cancellation (see the report: chopping the two squarers, or a trim of I_fix set by
   the sequencer with both squarers on the same signal).
