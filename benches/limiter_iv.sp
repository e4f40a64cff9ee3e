limiter_iv: limiter current against VOUT from 0 to 2 V, DC, for the datasheet
.include ../cells/kanrex_limiter.spice
.options num_threads=1

Xlimiter vout 0 kanrex_limiter
Vhold vout 0 0

.dc Vhold 0 2 0.01
.control
set filetype=binary
run
write limiter_iv.raw v(vout) i(vhold)
meas dc ilim find i(vhold) at=1.3
let i_ua = -ilim * 1e6
echo "i_ua = $&i_ua"
.endc
.end
