# fogrx_term / fogrx_ffe design notes

Design failures met on the way, each with its cause, its fix and the run that showed it.

1. **Supply current moved 1.6 to 3.9 % over the codes** (draft with plain L = 1 to 4 current sources steered by
   vdd-level switches; exploration runs of the eq deck at tt). Cause: the tail nodes move by ~0.25 V between
   code 0 (all current in the flat pair, its tail lowest) and code 7, and the unit sources' drains followed them:
   channel-length modulation, and at code 0 the sources near triode. Longer L (2, then 4) only halved it. Fix: the
   switches' on-level is a cascode level vcas (~1.0 V, a res_high_po + NMOS diode) instead of vdd, so the on switch
   cascodes its unit and every unit drain sits at ~0.25 V; spread 0.3 % at tt.
2. **Compression 1.35 to 1.4 dB at code 7** (flat pair W = 10 um, 150 uA minimum flat current; tt). Cause: at
   the top code the flat pair runs at low current density, nearly weak inversion, and switches well before
   +-0.4 V x a. Fix: a fixed 250 uA flat tail and a narrow (4 um) lvt flat pair on a 0.37 tap: 0.77 dB at tt.
3. **Flat tail out of headroom at code 0 at ss** (tf 0.24 to 0.28 V, idd spread 3.8 to 6.2 % at ss). Cause: the
   narrow flat pair carries the whole 1.1 mA at code 0, Vgs ~1.1 V at ss, with the input CM at 0.77 x vdd.
   Fix (partial, first cut): input CM 0.80 x vdd, lvt pair, switches twice as wide (2.55 % at ss); see below.
