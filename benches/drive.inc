* Differential drive at the pins with no tank, for the model's block runs
* The deck sets freq, pav_dbm, band, rload and the node env (RF envelope, 0 to 1).
* pav_dbm is the available power of this stiff source, which only sets its amplitude:
* each half swings vhalf at its open terminal.

.param rhalf = 10
.param cload = 20p
.param vhalf = {sqrt(8 * 2 * rhalf * 1e-3 * pow(10, pav_dbm / 10)) / 2}

* antiphase halves about GND
Bsrcp srcp 0 V = {vhalf} * v(env) * sin(6.28318530717959 * {freq} * time)
Bsrcn srcn 0 V = {-vhalf} * v(env) * sin(6.28318530717959 * {freq} * time)
Rsrcp srcp portp {rhalf}
Rsrcn srcn portn {rhalf}

* current probes into the pins
Vprobep portp rfp 0
Vproben portn rfn 0

* BAND grounded selects 433 MHz, open selects 915 MHz; the pin carries its pad
Rband band 0 {band > 0.5 ? 1e12 : 1e-3}
Cband band 0 0.5p

Xdut rfp rfn band vout pgood 0 kanrex

* load
Rload vout 0 {rload}
Cload vout 0 {cload}
Cpgood pgood 0 10f
