* start-up settings of signoff's runs, so that the block benches give signoff's figures
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath .. )
