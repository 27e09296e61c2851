# fogrx_sqr and fogrx_bias: design notes

## fogrx_bias

- First cut (NMOS mirror L = 2 um, PMOS mirror w=40 l=1): outputs 48.0 uA at tt (-3.9%). Cause: the PMOS
  threshold is ~1.0 V here, so the PMOS reference's gate sat at 0.62 V and the NMOS copy XMN1 at Vds 0.30 V against
  its diode's 0.75 V, near the edge of saturation. Fix: PMOS mirror widened to w=80 (Vdsat 0.13 V, gate 0.68 V),
  NMOS mirror at L = 4 um for output resistance: 49.05 uA at tt, 48.9 at ss, 49.2 at ff, flat to 0.1% over pin
  0.3 to 1.2 V. Run: a scratch op/dc deck at CORNER=tt, ss, ff (now part of benches/check_sqr.py).
