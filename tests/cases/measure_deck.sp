test deck for filling by the model measurements

.include header.spice
.include cells.spice
.param band=22 vctrl=0.32
.param tstep=10p tstop=5n
.param tstep=20p

.tran {tstep} {tstop}
.end
