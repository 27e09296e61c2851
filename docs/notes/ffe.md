# fogrx_term / fogrx_ffe design notes

Design failures met on the way, each with its cause, its fix and the run that showed it. "Exploration" runs are
the eq deck (benches/eq.py's deck and measurement) on parametric drafts of the cells, with the lane's output load
as capacitors (la 15 fF, bdet 10 fF, sqr 10 fF, wire 20 fF a side) and an ideal 50 uA ib.

1. **Supply current moved 1.6 to 3.9 % over the codes** (draft with plain L = 1 to 4 um current sources steered
   by vdd-level switches; exploration at tt). Cause: the tail nodes move by ~0.25 V between code 0 (all current in
   the flat pair, its tail lowest) and code 7, and the unit sources' drains followed them: channel-length
   modulation, and at code 0 sources near triode. L = 2 and then 4 um only halved it. Fix: the switches' on-level
   is a cascode level vcas instead of vdd, so the on switch cascodes its unit and every unit drain sits at
   ~0.25 V whatever the tail does: 0.19 % at tt (`CORNER=tt python3 benches/eq.py`).
2. **Cascode switches with their gate at the ib diode voltage starved the units** (exploration at tt: unit drains
   at 0.04 V, idd fell from 1.1 to 0.5 mA, spread 9 %). Cause: the lvt switch at L = 0.15 um has about the same
   threshold as the standard NMOS source at L = 2 um (~0.5 V), so the ib diode's 0.69 V leaves no Vds for the
   source. Fix: a separate on-level, vcas ~1.0 V from a res_high_po and an NMOS diode (w = 2, l = 1), ~42 uA.
3. **Compression 1.35 to 1.4 dB at code 7** (flat pair W = 10 um, 150 uA minimum flat current; exploration, tt).
   Cause: at the top code the flat pair runs at low current density, near weak inversion, and compresses well
   before +-0.4 V x a. Fix: a fixed 250 uA flat tail and a narrow lvt flat pair. With a 4 um pair on a 0.35 tap
   ff still read 0.94 dB (`CORNER=ff python3 benches/eq.py`, cold: the pair nearer weak inversion); final 5 um pair
   on a 0.29 tap: 0.61 / 0.43 / 0.86 dB at tt / ss / ff.
4. **Flat tail out of headroom at code 0 at ss** (tail 0.24 to 0.30 V; idd spread 2.5 to 6.2 % at ss in
   exploration, 1.4 % with the real loads; `CORNER=ss python3 benches/eq.py`). Cause: the narrow flat pair carries
   all 0.95 mA at code 0, Vgs ~1.05 V at ss, with the input CM at 0.77 x vdd; the flat switch then leaves
   saturation and its unit follows the tail. Fix: input CM 0.80 x vdd (term divider), lvt pairs, switches twice as
   wide, flat pair 5 um (with more attenuation for item 3): 0.59 % at ss.
5. **Output CM 1.21 V at ss** (exploration, 700 ohm loads at 1.125 mA). Cause: I x R with the res-high corner at
   1.71 V. Fix: tails 0.95 mA (100 uA DAC units), loads 800 ohm: CM 1.29 V at ss, 1.44 V at tt, 1.58 V at ff.
6. **check_ffe read a closed eye (-258 mV) and took 12 min a code** (`CORNER=tt python3 benches/check_ffe.py 5`,
   first version). Cause: the bench's bug, not the ffe: the run stopped 5 ns after the last bit, so every delay
   near the channel's ~14 UI had fewer than 127 folded bits and was skipped; and a 5 ps step. Fix: fold 127 bits
   that end 30 UI before the run's end; 10 ps step (about a minute a code). A version replaying recorded pad
   voltages as a 22k-point PWL into all eight codes at once ran 11 min at 2.3 GB without finishing (a breakpoint
   at every point) and was dropped for one channel run per code.
7. **The eq bench hung under signoff** (`signoff sim signoff/fogrx.toml eq --corner tt`: 15 CPU-minutes in the
   DC sweep, killed; locally 35 s). Cause: signoff runs ngspice with `ngbehavior=hsa` (its .spiceinit); in that
   mode the DC sweep of the loaded front end (with fogrx_bias, fogrx_la, fogrx_bdet, fogrx_sqr; the bare term +
   ffe converge) needed dynamic gmin stepping at every one of the 241 points, eight copies in one deck or one.
   Fix: one deck per code, and the large-signal sweep as a 200 kHz sine in a transient (its falling half sweeps
   the pads over +-0.5 V): 15 s a corner under hsa, compression within 0.002 dB of the DC sweep's (tt). Note that
   hsa also moves the figures a little (boost at code 7, tt: 18.23 dB locally, 17.78 dB under signoff), so the
   figures of record are signoff's.
