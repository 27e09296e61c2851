fogrx_ffe alone: boost at 625 MHz over DC at codes 7 and 0
* The block on its own, as signoff's row for the drawn equaliser: one fogrx_ffe at code 7 (b2 b1 b0 = vdd) and one
* at code 0 (all 0 V), each fed from {vdd}, with an ideal 50 uA sourced into ib (as fogrx_bias gives it), driven
* differentially by ideal sources at the pads about the termination's common mode (0.8 x vdd, cells/fogrx_term),
* and loaded at each output by 35 fF: the limiter's input pair (~15 fF a side) and 20 fF of wire, as in the eq bench.
* boost = |H(625 MHz)| / |H(1 MHz)|: 1 MHz stands for DC (the high-pass corner is ~0.6 GHz; the boost branch passes
* under 0.2 % of its 625 MHz gain there). The eq bench judges the same boost with the termination and channel's pads.
* Prints boost_code7_db and boost_code0_db.
vsup vdd 0 {vdd}
vcm cm 0 {0.8*vdd}
vp ip cm dc 0 ac 0.5
vn in cm dc 0 ac 0.5 180
i7 vdd ib7 50u
i0 vdd ib0 50u
x7 ip in op7 on7 vdd vdd vdd ib7 vdd 0 fogrx_ffe
x0 ip in op0 on0 0 0 0 ib0 vdd 0 fogrx_ffe
cp7 op7 0 35f
cn7 on7 0 35f
cp0 op0 0 35f
cn0 on0 0 35f
.control
set num_threads=1
ac lin 1 1meg 1meg
let dc7 = mag(v(op7) - v(on7))
let dc0 = mag(v(op0) - v(on0))
ac lin 1 625meg 625meg
let b7 = 20 * log10(mag(v(op7) - v(on7)) / ac1.dc7)
let b0 = 20 * log10(mag(v(op0) - v(on0)) / ac1.dc0)
echo boost_code7_db = $&b7
echo boost_code0_db = $&b0
.endc
.end
