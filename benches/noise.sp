noise: input-referred noise at AGC idle

.include ../spice/gulrx.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include bench_supplies.inc
.include states.inc

* bare 2 kOhm rppd for the thermal-noise known answer
xrcheck rnode 0 0 rppd w=1u l=7.47u
icheck 0 rnode dc 1u ac 1
rideal rideal 0 2k
iideal 0 rideal dc 0 ac 1

.control
set num_threads=1

* check that rppd makes the noise of an ideal resistor of its value
op
let rppd_ohm = v(rnode) / 1e-6
echo rppd_ohm = $&rppd_ohm
alter rideal = $&rppd_ohm
noise v(rnode) icheck lin 3 10e6 20e6
setplot previous
let rppd_noise = mean(inoise_spectrum)
set rppd_noise = "$&rppd_noise"
noise v(rideal) iideal lin 3 10e6 20e6
setplot previous
let rppd_noise_ratio = $rppd_noise / mean(inoise_spectrum)
print rppd_noise_ratio

* input-referred noise of the receiver, rms over 10 to 700 MHz
alter iph acmag = 1
noise v(outp, outn) iph lin 691 10e6 700e6
setplot previous
let inoise_pa_rthz = sqrt(mean(inoise_spectrum^2)) * 1e12
let inoise_100mhz_pa_rthz = inoise_spectrum[90] * 1e12
print inoise_pa_rthz inoise_100mhz_pa_rthz
.endc
.end
