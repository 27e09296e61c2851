# fogrx benches

Plain ngspice decks written and run by short Python (`benches/spice.py`); figures printed as `name = number`.
Under `signoff` each bench reads `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`; outside it, `CORNER=tt|ss|ff`.

| bench | script | what it measures |
|---|---|---|
| budget | `model/budget.py --bench` | channel loss at 625 MHz (no corner) |
| eq | `eq.py` | boost per code (ac, loaded as in the lane), supply current and output CM per code, compression at 800 mVppd |
| vco | `vco.py` | f(band, icode) at 9 icodes a band, overlaps, Kp, LSB, phase spacing at lane loads, drift |
| lane | `lane.py` | the transistor lane: PRBS7 pad to word, eye, latency, energy, start phase, word margins, votes |
| block checks | `check_ffe.py`, `check_la.py`, `check_sqr.py`, `check_sa.py`, `check_alex.py`, `check_demux.py` | each block's own short check (`make checks`) |

`make budget`, `make train` and `make lane` take `CHANNEL=FILE`, a Touchstone channel in place of the stripline: a
4-port with ports 1 and 3 in and 2 and 4 out, or a differential 2-port, from 20 MHz or lower to 5 GHz or higher.
Its S21 is fitted and checked against an FFT of the file, and the fit is written into the run's folder as
`channel_fit.spice`. A file that cannot be used stops the target with one line. The pdet bench and `check_ffe.py`
still include `model/channel.spice`.

Not built yet (on `signoff/pending`): **pdet** (ffe, la, bdet, sqr and the comparator over the channel). Its rule
from the second review of the plan: it runs the whole boost search, from code 0 up to the trained code, each code
after the window of the code before it, and counts every wrong decision (a step up below the trained code, a hold
at it), not only the trained code and the one below; ≤ 10 CPU-minutes a corner.
