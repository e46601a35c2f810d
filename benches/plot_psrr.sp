plot_psrr: VDD ripple rejection against frequency, AGC idle and full

.include ../spice/gulrx.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include bench_supplies.inc
.include states.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

alter vdd acmag = 1
set state = 0
foreach level 0 600e-6
  alter iph dc = $level

  * operating point of this state
  op
  let ua = $level * 1e6
  let vagc = v(xdut.xrx.vagc)
  let drop = (v(xdut.xrx.rep_out) - v(xdut.xrx.tia_out)) * 1e3
  echo state_ua_$state = $&ua
  echo vagc_v_$state = $&vagc
  echo drop_mv_$state = $&drop

  * ripple gain from VDD to the differential output
  ac dec 40 1e6 2e9
  let ripple = abs(v(outp) - v(outn))
  wrdata psrr_$state ripple
  let next = $state + 1
  set state = "$&next"
  destroy all
end
.endc
.end
