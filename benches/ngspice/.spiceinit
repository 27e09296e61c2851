* ngspice start-up for fogrx benches run outside signoff: the same simulator behaviour as under signoff
set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
