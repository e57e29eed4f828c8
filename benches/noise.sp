Stovik output noise: current noise of IOUT at code 255 from .noise, 20 Hz to 2.6 MHz
.include ../spice/stovik_core.spice
.include supply.spice

* CODE
* Every cell input is held at VCODE; a static input draws no current, so no source resistance is needed.
VCODE code 0 {vdd}
xcore iout iref range en code code code code code code code code code code code code code code code code code code code vdd 0 stovik_core

* OUTPUT
* Sink into a noiseless 1 kOhm from 0.9 V, so the voltage noise across it is the core's own current
* noise times 1 kOhm. Its pole with the 0.3 pF at IOUT sits far above 2.6 MHz.
VOUT sensor 0 0.9 ac 1
RSENSE sensor iout 1k noisy=0

* SOLVER
* Take Sparse in place of the KLU of signoff's options: KLU breaks .noise in ngspice.
.option sparse itl1=1000

.control
set num_threads=1
op
let iout_a = abs(i(vout))
let lsb = 40e-9*(1 + 3*v(range)/v(vdd))

noise v(sensor, iout) vout dec 20 20 2.6meg
setplot noise2
let noise_na = 1e9*onoise_total/1k
let noise_lsb = 1e-9*noise_na/op1.lsb
print noise_na
print noise_lsb

* SANITY
* Subthreshold units are shot-noise sources, so the total must lie above 2qI over the band; a
* model that makes no noise reads below it.
let shot_na = 1e9*sqrt(2*1.602e-19*op1.iout_a*(2.6e6 - 20))
let over_shot = noise_na/shot_na
print shot_na
print over_shot

* SPECTRUM
setplot noise1
let in_pa = 1e12*onoise_spectrum/1k
set wr_singlescale
set wr_vecnames
wrdata noise_spectrum.txt in_pa
.endc
.end
