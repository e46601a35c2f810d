stability: TIA loop gain by double injection and AGC loop margin at every AGC state

.include ../spice/gulrx.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include bench_supplies.inc
.include states.inc

* AC probe currents into the integrator nodes of the AGC and of the output offset loop
iprobe 0 xdut.xrx.vagc dc 0 ac 0
iprobe_offset 0 xdut.xrx.xpost.vcor dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* small-signal feedback resistance in the dark, the idle R
op
alter iph acmag = 1
ac lin 1 100e3 100e3
let idle = abs(v(in) - v(xdut.xrx.tia_out))
echo idle_r_ohm = $&idle
alter iph acmag = 0
destroy all

set state = 0
foreach level 0 40e-6 60e-6 100e-6 150e-6 200e-6 250e-6 300e-6 400e-6 500e-6 600e-6
  alter iph dc = $level

  * operating point of this state
  op
  let vagc = v(xdut.xrx.vagc)
  let drop = (v(xdut.xrx.rep_out) - v(xdut.xrx.tia_out)) * 1e3
  let across = v(in) - v(xdut.xrx.tia_out)
  let ua = $level * 1e6
  echo state_ua_$state = $&ua
  echo vagc_v_$state = $&vagc
  echo drop_mv_$state = $&drop
  echo across_v_$state = $&across
  let clamp = v(xdut.xrx.xdet.vc)
  echo clamp_v_$state = $&clamp
  let threshold = (v(xdut.xrx.rep_out) - v(xdut.xrx.xdet.dref)) * 1e3
  echo threshold_mv_$state = $&threshold

  * closed-loop TIA response, for the two-pole estimate
  alter iph acmag = 1
  ac dec 40 20e6 20e9
  let zmag = abs(v(xdut.xrx.tia_out))
  let zphase = cph(v(xdut.xrx.tia_out))
  wrdata tia_$state zmag zphase
  alter iph acmag = 0

  * voltage and current injection at the gate of each input device, the return side at v(gate) - 1
  foreach side main replica
    alter v.{$tian_path}.vtian_{$side} acmag = 1
    ac dec 100 1e6 30e9
    let tv = -(v({$tian_path}.{$side}_probe) - 1) / v({$tian_path}.{$side}_probe)
    let tv_re = real(tv)
    let tv_im = imag(tv)
    wrdata tianv_{$side}_$state tv_re tv_im
    alter v.{$tian_path}.vtian_{$side} acmag = 0
    alter i.{$tian_path}.itian_{$side} acmag = 1
    ac dec 100 1e6 30e9
    let into_gate = -i(v.{$tian_path}.vtian_{$side})
    let ti = -(into_gate - 1) / into_gate
    let ti_re = real(ti)
    let ti_im = imag(ti)
    wrdata tiani_{$side}_$state ti_re ti_im
    alter i.{$tian_path}.itian_{$side} acmag = 0
  end

  * driving-point impedance of the integrator node
  alter iprobe acmag = 1
  ac dec 40 10e3 1e9
  let zreal = real(v(xdut.xrx.vagc))
  let zimag = imag(v(xdut.xrx.vagc))
  wrdata agc_$state zreal zimag
  alter iprobe acmag = 0

  * driving-point impedance of the offset integrator node
  alter iprobe_offset acmag = 1
  ac dec 40 10e3 1e9
  let zreal = real(v(xdut.xrx.xpost.vcor))
  let zimag = imag(v(xdut.xrx.xpost.vcor))
  wrdata offset_$state zreal zimag
  alter iprobe_offset acmag = 0
  let next = $state + 1
  set state = "$&next"
  destroy all
end
.endc
.end
