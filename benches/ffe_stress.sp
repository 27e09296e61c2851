fogrx_ffe drawn pairs under the kit's stress (LOD) parameters
* The block as drawn and extracted, every finger with the sa and sb of its drawing (ffe_lod), against the same
* extraction without them (ffe_nolod), at boost codes 3 and 4 with no differential input. Then each matched group
* is split into its halves as drawn, each half at its share of the tail current with a servo on its gate and with
* its drain and source at the block's own levels. ffe_lod.spice and params.spice are written by ffe_stress.py.
.include header.spice
.include ffe_lod.spice
.include params.spice

* the block at codes 3 (b2 b1 b0 = 011) and 4 (100), inputs at the termination's common mode
vsup vdd 0 {vdd}
vcm cm 0 {0.8*vdd}
ibs3 vdd ibs3 50u
ibs4 vdd ibs4 50u
ibn3 vdd ibn3 50u
ibn4 vdd ibn4 50u
xs3 cm cm ops3 ons3 0 vdd vdd ibs3 vdd 0 ffe_lod
xs4 cm cm ops4 ons4 vdd 0 0 ibs4 vdd 0 ffe_lod
xn3 cm cm opn3 onn3 0 vdd vdd ibn3 vdd 0 ffe_nolod
xn4 cm cm opn4 onn4 vdd 0 0 ibn4 vdd 0 ffe_nolod

* levels of the stress-free block: the flat pair's tail and output at code 3, the boost sub-pairs' sources where
* each is on, the DAC unit drains
eout out 0 opn3 0 1
etf tf 0 xn3.tf 0 1
es0 s0 0 xn3.s30p 0 1
es1 s1 0 xn3.s31p 0 1
es2 s2 0 xn4.s32p 0 1
eu0 u0 0 xn3.u0 0 1
eu1 u1 0 xn3.u1 0 1
eu2 u2 0 xn3.u2 0 1

* one half of a group: its fingers between drain d and source s; the servo moves gate g until the half draws the
* current i into d at the drain level dref
.subckt half d s dref g i=1u
ia dref0 d {i}
vdref dref0 dref 0
eg g s d dref 1e3
.ends

* flat pair XM1 | XM2 at codes 3 and 4 (tail 550 and 450 uA), and each of its fingers alone at code 3
xa3 da3 tf out ga3 half i={i_flat3}
xb3 db3 tf out gb3 half i={i_flat3}
xa4 da4 tf out ga4 half i={i_flat4}
xb4 db4 tf out gb4 half i={i_flat4}
xfa3 da3 ga3 tf 0 flat_a
xfb3 db3 gb3 tf 0 flat_b
xfa4 da4 ga4 tf 0 flat_a
xfb4 db4 gb4 tf 0 flat_b
xh0 df0 tf out gf0 half i={i_flat3/2}
xh1 df1 tf out gf1 half i={i_flat3/2}
xh2 df2 tf out gf2 half i={i_flat3/2}
xh3 df3 tf out gf3 half i={i_flat3/2}
xf0 df0 gf0 tf 0 flat_f0
xf1 df1 gf1 tf 0 flat_f1
xf2 df2 gf2 tf 0 flat_f2
xf3 df3 gf3 tf 0 flat_f3

* boost sub-pairs XM3k | XM4k at their unit currents (k = 0, 1, 2: 50, 100, 200 uA a side)
xc0a dc0a s0 out gc0a half i=50u
xc0b dc0b s0 out gc0b half i=50u
xc1a dc1a s1 out gc1a half i=100u
xc1b dc1b s1 out gc1b half i=100u
xc2a dc2a s2 out gc2a half i=200u
xc2b dc2b s2 out gc2b half i=200u
xm0a dc0a gc0a s0 0 boost0_a
xm0b dc0b gc0b s0 0 boost0_b
xm1a dc1a gc1a s1 0 boost1_a
xm1b dc1b gc1b s1 0 boost1_b
xm2a dc2a gc2a s2 0 boost2_a
xm2b dc2b gc2b s2 0 boost2_b

* tail switches XSHk | XSFk, each carrying its unit (100, 200, 400 uA) from the unit drain to the tail
xw0a dw0a u0 tf gw0a half i=100u
xw0b dw0b u0 tf gw0b half i=100u
xw1a dw1a u1 tf gw1a half i=200u
xw1b dw1b u1 tf gw1b half i=200u
xw2a dw2a u2 tf gw2a half i=400u
xw2b dw2b u2 tf gw2b half i=400u
xs0a dw0a gw0a u0 0 sw0_a
xs0b dw0b gw0b u0 0 sw0_b
xs1a dw1a gw1a u1 0 sw1_a
xs1b dw1b gw1b u1 0 sw1_b
xs2a dw2a gw2a u2 0 sw2_a
xs2b dw2b gw2b u2 0 sw2_b

* bias DAC: XMB's fingers as the 50 uA diode, the other devices' drains at the unit drain level; with the stress
* parameters (dac_*) and without (dac_*_nolod)
iref vdd gd 50u
irefn vdd gdn 50u
xdb gd gd 0 0 dac_ib
xdbn gdn gdn 0 0 dac_ib_nolod
vmf u0 dmf 0
vmu0 u0 dmu0 0
vmu1 u0 dmu1 0
vmu2 u0 dmu2 0
vmfn u0 dmfn 0
vmu0n u0 dmu0n 0
vmu1n u0 dmu1n 0
vmu2n u0 dmu2n 0
xdf dmf gd 0 0 dac_uf
xdu0 dmu0 gd 0 0 dac_u0
xdu1 dmu1 gd 0 0 dac_u1
xdu2 dmu2 gd 0 0 dac_u2
xdfn dmfn gdn 0 0 dac_uf_nolod
xdu0n dmu0n gdn 0 0 dac_u0_nolod
xdu1n dmu1n gdn 0 0 dac_u1_nolod
xdu2n dmu2n gdn 0 0 dac_u2_nolod

.control
set num_threads=1
op
let off_s3 = 1e3 * (v(ops3) - v(ons3))
let off_s4 = 1e3 * (v(ops4) - v(ons4))
let off_n3 = 1e3 * (v(opn3) - v(onn3))
let off_n4 = 1e3 * (v(opn4) - v(onn4))
let vout_offset_code3_mv = off_s3 - off_n3
let vout_offset_code4_mv = off_s4 - off_n4
let vgs_flat_code3_mv = 1e3 * (v(ga3) - v(gb3))
let vgs_flat_code4_mv = 1e3 * (v(ga4) - v(gb4))
let vgs_finger0_mv = 1e3 * (v(gf0) - v(tf))
let vgs_finger1_mv = 1e3 * (v(gf1) - v(tf))
let vgs_finger2_mv = 1e3 * (v(gf2) - v(tf))
let vgs_finger3_mv = 1e3 * (v(gf3) - v(tf))
let vgs_boost0_mv = 1e3 * (v(gc0a) - v(gc0b))
let vgs_boost1_mv = 1e3 * (v(gc1a) - v(gc1b))
let vgs_boost2_mv = 1e3 * (v(gc2a) - v(gc2b))
let vgs_switch0_mv = 1e3 * (v(gw0a) - v(gw0b))
let vgs_switch1_mv = 1e3 * (v(gw1a) - v(gw1b))
let vgs_switch2_mv = 1e3 * (v(gw2a) - v(gw2b))
let dac_uf_err_pct = 100 * (i(vmf) / i(vmfn) - 1)
let dac_u0_err_pct = 100 * (i(vmu0) / i(vmu0n) - 1)
let dac_u1_err_pct = 100 * (i(vmu1) / i(vmu1n) - 1)
let dac_u2_err_pct = 100 * (i(vmu2) / i(vmu2n) - 1)
let vocm_code3_v = (v(opn3) + v(onn3)) / 2
let tf_code3_v = v(tf)
let tf_shift_code3_mv = 1e3 * (v(xs3.tf) - v(xn3.tf))
let vocm_shift_code3_mv = 1e3 * ((v(ops3) + v(ons3)) / 2 - vocm_code3_v)
echo vout_offset_code3_mv = $&vout_offset_code3_mv
echo vout_offset_code4_mv = $&vout_offset_code4_mv
echo vout_offset_nolod_code3_mv = $&off_n3
echo vout_offset_nolod_code4_mv = $&off_n4
echo vgs_flat_code3_mv = $&vgs_flat_code3_mv
echo vgs_flat_code4_mv = $&vgs_flat_code4_mv
echo vgs_finger0_mv = $&vgs_finger0_mv
echo vgs_finger1_mv = $&vgs_finger1_mv
echo vgs_finger2_mv = $&vgs_finger2_mv
echo vgs_finger3_mv = $&vgs_finger3_mv
echo vgs_boost0_mv = $&vgs_boost0_mv
echo vgs_boost1_mv = $&vgs_boost1_mv
echo vgs_boost2_mv = $&vgs_boost2_mv
echo vgs_switch0_mv = $&vgs_switch0_mv
echo vgs_switch1_mv = $&vgs_switch1_mv
echo vgs_switch2_mv = $&vgs_switch2_mv
echo dac_uf_err_pct = $&dac_uf_err_pct
echo dac_u0_err_pct = $&dac_u0_err_pct
echo dac_u1_err_pct = $&dac_u1_err_pct
echo dac_u2_err_pct = $&dac_u2_err_pct
echo vocm_code3_v = $&vocm_code3_v
echo tf_code3_v = $&tf_code3_v
echo tf_shift_code3_mv = $&tf_shift_code3_mv
echo vocm_shift_code3_mv = $&vocm_shift_code3_mv
.endc
.end
