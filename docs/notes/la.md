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

The loop follows `alpha x Lrun` from about 30 mVppd (keep-alive floor) to about 1.2 Vppd (`2 I0 R3` less the
steering pair's residue). Checked at tt: 85, 170, 254 and 593 mVppd out for 100, 200, 300 and 700 mVppd in
(alpha 0.848 to 0.862). That covers 100 to 600 mVppd of `alpha x Lrun` asked for. The output is below the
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

The runs: `CORNER=tt python3 benches/check_la.py` (figures in the report), scratch decks under build/ for 1 to 4.
