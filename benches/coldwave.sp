coldwave: VOUT and the bank's switch gate from every node at 0 V, for the datasheet
.include ../cells/kanrex.spice
.options num_threads=1 method=trap reltol=1e-3 klu
.param freq = {band > 0.5 ? 915e6 : 433e6}
.param pav_dbm = -10 rload = 100k

* the coldstart bench's run without its RF gap
Venv env 0 1
.include fixture.inc

.save v(vout) v(xdut.xbank.sw)
.tran {1 / freq / 25} 10u 0 {1 / freq / 25} uic
.control
set filetype=binary
run
rusage tranpoints trantime
write coldwave.raw v(vout) v(xdut.xbank.sw)
meas tran coldstart avg v(vout) from=9.9u to=10u
echo "vout_v = $&coldstart"
.endc
.end
