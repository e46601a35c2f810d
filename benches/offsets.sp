offsets: output offset and held drop at DC light, for the mismatch rows

.include ../spice/gulrx.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include bench_supplies.inc
.include states.inc

.control
set num_threads=1

* dark
op
let offset_dark_mv = (v(outp) - v(outn)) * 1e3
let drop_dark_mv = (v(xdut.xrx.rep_out) - v(xdut.xrx.tia_out)) * 1e3
print offset_dark_mv drop_dark_mv

* 20 uA DC, the mean of 40 uA p-p, just above onset
alter iph dc = 20e-6
op
let offset_20u_mv = (v(outp) - v(outn)) * 1e3
let drop_20u_mv = (v(xdut.xrx.rep_out) - v(xdut.xrx.tia_out)) * 1e3
let vagc_20u_v = v(xdut.xrx.vagc)
print offset_20u_mv drop_20u_mv vagc_20u_v

* 600 uA DC, the mean of 1.2 mA p-p
alter iph dc = 600e-6
op
let offset_full_mv = (v(outp) - v(outn)) * 1e3
let drop_600u_mv = (v(xdut.xrx.rep_out) - v(xdut.xrx.tia_out)) * 1e3
let vagc_600u_v = v(xdut.xrx.vagc)
print offset_full_mv drop_600u_mv vagc_600u_v
.endc
.end
