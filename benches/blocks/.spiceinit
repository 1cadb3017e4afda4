* ngspice start-up for the block benches
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
