# fogrx_demux and fogrx_div5: design notes

Failures met while designing, with cause, fix and the run that showed them.

1. Slow clock rails and output (first cut). `CORNER=tt python3 benches/check_demux.py`, tt: load 344 ps and demux q
   321 to 333 ps after the ck edge; ckp lagged ck by 180 ps (150 ps 10-90 %) in div5, whose rail drivers were minimum
   size into ~20 fF. Not a failure at tt, but the skew between ckn and ckp is the window in which master and slave are
   both open. Fix: div5 rail drivers 0.84/1.68, demux 1.26/2.52 (ckn) and 1.68/3.36 (ckp), slave gates and master
   inverters of the output flops up one step. Now load 240 ps, q 242 to 254 ps after the edge at tt.
2. Bench: the wclk-after-word-edge check failed on the first word edge, taken while the divider (started from the
   operating point, no .ic) was still entering its cycle. Fix: judge the word clock from the fourth edge on; the
   start from every state is judged separately (deck check_demux_start, .ic on each of the eight states).
3. Bench run time: 8 min 43 s with the eight start instances in the lane deck and a 10 ps step limit. Fix: a
   separate 14-edge start deck and a 20 ps limit: 2 min 10 s at tt.
4. Bench: the first d-window sweep gave a 100 ps setup time at tt because one clock-to-q reference (s4 rising, 231 ps)
   judged both directions, and s4 falls in 252 ps. Fix: one reference per direction; setup 20 ps, hold 50 ps at tt
   (`CORNER=tt python3 benches/check_demux.py`). The 50 ps hold is the ckn/ckp skew: the master's input pfet stays
   on until ckp rises. It leaves 180 ps against the fastest shift-stage clock-to-q at tt.

Not a failure, for the record: the lane's ckw comes from fogrx_ckbuf with slower edges than the bench's 50 ps. A copy
of the bench with 150 ps clock and data edges (run once from /tmp, not kept) passed every check at ff (the corner of
the shortest race paths: d hold 50 ps, shift-stage hold margin 150 ps) and at ss (d setup 50 ps, hold 70 ps; demux
q 335 to 358 ps after the word edge).
