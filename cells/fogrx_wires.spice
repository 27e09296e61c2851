* fogrx wire loads until drawn
* Every deck that instantiates the cells includes this file before the levels (fogrx_rxfe, fogrx_clkgen,
* fogrx_lane) and takes its loads from these names. Inside a cell each internal net carries 2 fF of its own.
.param wire_net=10f
.param wire_ffe_out=20f
.param wire_clock=40f
