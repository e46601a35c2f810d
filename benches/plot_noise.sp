plot_noise: input-referred noise spectrum at AGC idle

.include ../spice/gulrx.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include bench_supplies.inc
.include states.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* spectrum on a 1 MHz grid, which holds the noise bench's 10 to 700 MHz points
alter iph acmag = 1
noise v(outp, outn) iph lin 991 10e6 1e9
setplot previous
wrdata noise_spectrum inoise_spectrum

* rms over 10 to 700 MHz, the first 691 points
let band = inoise_spectrum[0,690]
let inoise_pa_rthz = sqrt(mean(band^2)) * 1e12
print inoise_pa_rthz
.endc
.end
