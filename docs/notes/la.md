# fogrx_la and fogrx_bdet: design notes

## What was built

- `cells/fogrx_la.spice`: two fixed CML stages (NMOS pair, 1.4 kohm res_high_po loads, 0.6 mA each) and a third
  stage whose 1.2 mA tail is steered by a pair: `It` into the switching pair, `I0 - It` into two equal sinks on the
  outputs, so the output CM (`vdd - I0 R3 / 2`) does not move with the swing (`2 It R3`). A copy of the bottom
  detector's chain on the la output, a two-stage error amplifier and a clamp close the loop on `vsw`.
- `cells/fogrx_bdet.spice`: divider 0.765 (differential shunt, no DC load on the ffe), input AC coupling onto a fixed
  `Vg`, a degenerated preamp (gain ~3), output AC coupling onto `Vb`, a max follower holding on 1 pF (4 uA release),
  then a 15 ns RC to `vsw`.
- `vsw` is defined at the top of both files. In short: `vsw = Vb - Vgs_f + D(0.765 Lrun)`, `D` the held peak of the
  chain, the same in both cells; the la forces `D(0.90 A) = vsw`, so `A = 0.85 Lrun` by resistor ratios, whatever
  the shape of `D` (it compresses at large levels and is soft at small ones).

## Output range (issue 4, case 1)

The loop follows `alpha x Lrun` from about 50 mVppd (where the clamp holds `vctl` with no data; 23 mVppd
keep-alive below that) to about 1.1 Vppd (`2 I0 R3` = 1.4 Vppd less the steering pair's residue). Checked: 85, 170,
254 and 593 mVppd out for 100, 200, 300 and 700 mVppd in, alpha 0.84 to 0.86 at tt, ss and ff (check_la); 929 and
1096 mVppd out for 1.1 and 1.3 Vppd in at tt (alpha 0.845, 0.843), 907 and 1066 at ss (0.825, 0.820), 934 and 1094
at ff (scratch cold-start runs, 8/8 pattern, 400 ns). So the asked 100 to 600 mVppd of `alpha x Lrun` is covered,
and the ~1 Vppd of issue 4 case 1 too, with alpha 3 % low at ss there. The output is below the
interface's 300 to 450 mVppd window whenever `alpha x Lrun` is; that is on purpose (R2 wants the swing to follow the
level), and the samplers must resolve down to 85 mVppd (they are specified for 10 mV).

## Failures met, and their fixes

1. **Timestep too small at a PWL breakpoint** (`trouble with node vinn#branch`, the first tran of the scratch deck,
   tt). Cause: `tran 10p T 0 20p` with PWL points on a 50 ps grid; it fails even with a bare NMOS pair on the
   source, so it is the step control, not the cell. Fix: `.option method=gear` and a 25 ps maximum step in the
   bench.
2. **Detector blind at small levels**: with the first chain (divider 0.68, no preamp, W/L 2 followers) `vsw` rose
   1 mV for 100 mVppd, because two followers sharing a current hide `n Vt ln2` (weak inversion) or far more (strong
   inversion, which W=1 L=0.5 at 1 uA was). Fix: a preamp of gain ~3 in both chains and W/L 16 followers: 19 mV at
   100 mVppd.
3. **Loop never reached its range in 500 ns**: the error amplifier sat at its lower rail (0.09 V) with no data and
   integrated a few mV of error at 1 mV/ns toward the steering threshold (~0.85 V). Fix: the error amplifier
   became a degenerated pair (large error slews at 5 mV/ns, small-signal gain unchanged) and a follower from `vc`
   clamps `vctl` just below the steering threshold.
4. **Loop ringing at 300 mVppd** (swing bouncing 0.17 to 0.41 Vppd): the unity-gain frequency (~60 MHz) was
   above the held peak's own pole (`Irel / (n Vt Ch)`, ~18 MHz). Fix: Gm/Cm lowered (Cm 2 pF, degeneration) and
   `Irel/Ch` raised to 4 mV/ns in both chains; the bottom detector's attack and release now come from its 15 ns RC
   after the hold, which leaves the mean, and so the comparison, unchanged.
5. **alpha 1.01 at 700 mVppd**: the preamps compressed differently because their input CMs differ (la 1.45 V,
   ffe 1.2 to 1.4 V). Fix: AC-couple the preamp inputs onto one resistor-ratio `Vg` in both cells: alpha 0.848.
6. **alpha falling to 0.73 at 100 mVppd**: 7 mV systematic offset in the error amplifier: its PMOS input pair ran
   at 0.17 V Vsd (L=4 mirror with 0.92 V Vgs), in triode. Fix: W/L 3 mirror at L=2 (0.7 V) and W/L 8 inputs;
   offset ~1 mV: alpha 0.855 at 100 mVppd.
7. **Gain 15.9 dB (< 20)**: stage 3 at the `It` of a 300 mVppd output has ~-2.5 dB. Fix: 1.4 kohm loads on stages 1
   and 2 (11.4 dB each) and a W=30 stage-3 pair: 20.5 dB, stage bandwidths 2.7, 3.0, 6.5 GHz.

8. **alpha 1.01 to 1.06 at 100 mVppd at ss** (`CORNER=ss python3 benches/check_la.py`, first cut): the clamp on
   `vctl` (from `vc`, ~1.5 V x vdd/1.8) sat at 0.75 V at 125 C, where the steering pair already passes ~40 uA: a
   ~100 mVppd floor. Forced-`vctl` op sweeps (scratch, tt/ss/ff) put the steering threshold at 0.6 (ss) to 0.85 V
   (ff). Fix: clamp from `Vg` instead (~0.55 to 0.65 V): alpha 0.856 at ss.
9. **Ringing at ff** after the 200 -> 700 mVppd step (swing 719, 513, 635 ... mVppd, `CORNER=ff`), once the error
   amplifier's Gm was raised for ss: phase margin ~35 deg against the held peak's pole. Fix: Rz = 10 kohm in
   series with the Miller capacitor (LHP zero ~12 MHz): monotonic settling at ff, and Gm could be raised further
   (2 kohm degeneration) for the slow corner.

The runs: `CORNER=tt|ss|ff python3 benches/check_la.py` (figures in the report); scratch decks under build/ for
1 to 4 and for the threshold sweeps.

## Figures (final cells, `CORNER=... python3 benches/check_la.py`)

| figure | tt | ss | ff |
|---|---|---|---|
| gain (dB), at the loop's 300 mVppd point | 20.5 | 22.0 | 23.2 |
| -3 dB bandwidth total / stage 1 / 2 / 3 (GHz) | 1.52 / 2.74 / 3.01 / 6.49 | 1.19 / 2.13 / 2.38 / 5.01 | 1.85 / 3.12 / 3.74 / 8.64 |
| out swing (mVppd) at 100 / 200 / 300 / 700 mVppd in | 84 / 169 / 254 / 594 | 86 / 168 / 254 / 589 | 85 / 170 / 255 / 593 |
| alpha over those (8/8 pattern) | 0.84 to 0.85 | 0.84 to 0.86 | 0.85 |
| alpha on PRBS7, 300 mVppd | 0.854 | 0.859 | 0.843 |
| swing with a 1.6x overshoot added / without | 1.048 | 1.033 | 1.072 |
| out CM (V), spread with swing (mV) | 1.446, 4.5 | 1.313, 13 | 1.584, 2.8 |
| swing settling after a level step (ns) | 64 to 166 | 115 to 282 | 51 to 115 |
| bdet attack 100 -> 300 / release 300 -> 100 (ns) | 52 / 65 | 72 / 83 | 39 / 50 |
| la / bdet supply (mA, ib's 50 uA each not included) | 2.54 / 0.11 | 2.48 / 0.11 | 2.56 / 0.11 |
| input capacitance a side, differential drive, 625 MHz (fF): la / bdet | 71 / 38 | 71 / 37 | 76 / 37 |

Input CM 1.2 and 1.4 V (scratch copies of the bench, tt; 1.2 V also at ss): alpha and vsw unchanged to 0.1 %.

## Open points

- From no data, the loop starts from the clamp (50 to 90 mVppd out) and reaches 90 % of its swing in 100 to
  180 ns (tt and ss, 300 and 600 mVppd, PRBS-free 8/8 pattern). A lane that checks bits 32 ns after its start sees
  the la still rising; the lane bench could start `vctl` and the hold capacitors from their characterised values, as
  it starts the ring by `.ic`.
- Output CM follows vdd: 1.31 V at ss (1.71 V), 1.58 V at ff; constant with the swing at each corner.
- The detector chains match by construction in the schematic; device mismatch (followers, preamp pairs, error
  amplifier) is not simulated here and would move alpha most at the low end (the detector's slope is smallest there).
- Loop speed at the low end (100 mVppd, ss) is set by the steering pair in weak inversion and the detector's soft
  region; 280 ns there, well inside 500 ns, but most of the window.

