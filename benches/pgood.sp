pgood: detector on a VOUT ramp from 0 to 1.95 V in 100 us and back
.include ../cells/kanrex_pgood.spice
.options num_threads=1

Vramp ramp 0 pwl(0 0 100u 1.95 200u 0)
Rsource ramp vout 1k
Xpgood vout 0 pgood kanrex_pgood
Cinput pgood 0 10f

.tran 20n 200u
.control
set filetype=binary
run
write pgood.raw v(vout) v(pgood)
.endc
.end
