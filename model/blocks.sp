model blocks: TIA, shunt branch, detector, post-amplifier, DAC and comparator at forced nodes

.include ../spice/gulrx.spice

* supplies, clock held low, test mode and DAC code from sources
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vpdk pdk 0 {vdd}
vclk tclk 0 0
vtest test_en 0 0
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0

* receiver with photodiode, pad and CDR load
xdut in outp outn iref tclk test_en b0 b1 b2 agc_act vdd 0 vddh receiver
iref vdd iref 50u
cpd in pdk 0.3p
cpad in 0 100f
iph pdk in dc 0 ac 0
irep 0 xdut.rin dc 0 ac 0
cload1 outp 0 150f
cload2 outn 0 150f
cact agc_act 0 10f

* Forcing sources, each through a resistor that is 1 mOhm when it forces and 1 TOhm when it is free
vforce force 0 dc 0 ac 0
rforce force xdut.vagc 1e12
etia tia_dark 0 xdut.lpr 0 1
vtia tia_force tia_dark dc 0
rtia tia_force xdut.tia_out 1e12
elpt lpt_dark 0 xdut.lpr 0 1
vlpt lpt_force lpt_dark dc 0
rlpt lpt_force xdut.lpt 1e12
ecor cor_ref 0 xdut.xpost.vref 0 1
vcor cor_force cor_ref dc 0 ac 0
rcor cor_force xdut.xpost.vcor 1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* dark levels with the loop free, mission then test mode
foreach mode 0 1
  let level = $mode * @VDD@
  alter vtest dc = $&level
  op
  let dark = v(xdut.rep_out)
  let tia = v(xdut.tia_out)
  let floor = v(xdut.vagc)
  let level = v(xdut.vlev)
  let threshold = v(xdut.rep_out) - v(xdut.xdet.dref)
  echo dark_v_$mode = $&dark
  echo tia_dark_v_$mode = $&tia
  echo floor_v_$mode = $&floor
  echo vlev_v_$mode = $&level
  echo dref_threshold_v_$mode = $&threshold
  if $mode eq 0
    set floor_mission = "$&floor"
  else
    set floor_test = "$&floor"
  end
  destroy all
end

* VAGC forced and swept at DC photocurrents, mission mode
alter rforce = 1e-3
alter vtest dc = 0
set index = 0
foreach current @MISSION_CURRENTS@
  alter iph dc = $current
  dc vforce 0 1.6 0.01
  let vin = v(in)
  let vout = v(xdut.tia_out)
  let vrep = v(xdut.rep_out)
  let vmid = v(@BRANCH@)
  let idet = i(vforce)
  let copy = v(xdut.xcmp.copy)
  let reference = v(xdut.xcmp.reference)
  wrdata sweep_mission_$index vin vout vrep vmid idet copy reference
  echo sweep_mission_ua_$index = $current
  let next = $index + 1
  set index = "$&next"
  destroy all
end

* the same in test mode, DAC enabled at code 0
alter vtest dc = @VDD@
set index = 0
foreach current @TEST_CURRENTS@
  alter iph dc = $current
  dc vforce 0 1.6 0.01
  let vin = v(in)
  let vout = v(xdut.tia_out)
  let vrep = v(xdut.rep_out)
  let vmid = v(@BRANCH@)
  let idet = i(vforce)
  let copy = v(xdut.xcmp.copy)
  let reference = v(xdut.xcmp.reference)
  wrdata sweep_test_$index vin vout vrep vmid idet copy reference
  echo sweep_test_ua_$index = $current
  let next = $index + 1
  set index = "$&next"
  destroy all
end

* DAC units into the TIA held at a deep forced state, against the photocurrent that gives the same voltage
alter vtest dc = @VDD@
alter vforce dc = 1.3
alter iph dc = 0
dc iph 0 900e-6 10e-6
let across = v(in) - v(xdut.tia_out)
wrdata dac_scale across
destroy all
foreach code 0 1 2 4 7
  alter vb0 dc = 0
  alter vb1 dc = 0
  alter vb2 dc = 0
  if $code eq 1
    alter vb0 dc = @VDD@
  end
  if $code eq 2
    alter vb1 dc = @VDD@
  end
  if $code eq 4
    alter vb2 dc = @VDD@
  end
  if $code eq 7
    alter vb0 dc = @VDD@
    alter vb1 dc = @VDD@
    alter vb2 dc = @VDD@
  end
  op
  let across = v(in) - v(xdut.tia_out)
  echo dac_across_v_$code = $&across
  destroy all
end
alter vb0 dc = 0
alter vb1 dc = 0
alter vb2 dc = 0

* detector OTA with LPT forced about the replica's filtered level, at two VAGC levels over each mode's floor
alter rlpt = 1e-3
foreach mode 0 1
  let level = $mode * @VDD@
  alter vtest dc = $&level
  if $mode eq 0
    set offsets = ( @MISSION_OTA_OFFSETS@ )
    set base = "$floor_mission"
  else
    set offsets = ( @TEST_OTA_OFFSETS@ )
    set base = "$floor_test"
  end
  set index = 0
  foreach offset $offsets
    let gate = $base + $offset
    alter vforce dc = $&gate
    dc vlpt -0.4 0.2 0.005
    let drop = v(xdut.lpr) - v(xdut.lpt)
    let idet = i(vforce)
    wrdata ota_{$mode}_$index drop idet
    echo ota_vagc_v_{$mode}_$index = $&gate
    let next = $index + 1
    set index = "$&next"
    destroy all
  end
end
alter rlpt = 1e12
alter vtest dc = 0

* feedback resistance with the branch off
alter vforce dc = 0
alter iph dc = 10e-6
op
let across = v(in) - v(xdut.tia_out)
echo rf_across_v = $&across
destroy all

* TIA response at forced AGC states, dark and at 300 uA DC
alter iph acmag = 1
set index = 0
foreach current 0 300e-6
  alter iph dc = $current
  if $current eq 0
    set gates = ( @DARK_VAGC@ )
  else
    set gates = ( @LIGHT_VAGC@ )
  end
  foreach gate $gates
    alter vforce dc = $gate
    op
    let vin = v(in)
    let vout = v(xdut.tia_out)
    let vrep = v(xdut.rep_out)
    let vmid = v(@BRANCH@)
    echo state_ua_$index = $current
    echo state_vagc_$index = $gate
    echo state_vin_$index = $&vin
    echo state_vout_$index = $&vout
    echo state_vrep_$index = $&vrep
    echo state_vmid_$index = $&vmid
    ac dec 20 1e6 20e9
    let tia = v(xdut.rep_out) - v(xdut.tia_out)
    let out = v(outp) - v(outn)
    let lpt = v(xdut.lpr) - v(xdut.lpt)
    wrdata ac_state_$index tia out lpt
    let next = $index + 1
    set index = "$&next"
    destroy all
  end
end
alter iph acmag = 0
alter iph dc = 0

* threshold filter, driven through the replica
alter vforce dc = 0
alter irep acmag = 1
ac dec 20 1e6 100e6
let reference = v(xdut.xdet.dref) / v(xdut.rep_out)
wrdata ac_reference reference
destroy all
alter irep acmag = 0

* integrator capacitance seen by the forced VAGC
alter vforce dc = 1.0
alter vforce acmag = 1
ac lin 1 1e6 1e6
let cint = abs(imag(i(vforce))) / (2 * 3.14159265358979 * 1e6)
echo agc_node_f = $&cint
destroy all
alter vforce dc = 0
alter vforce acmag = 0

* post-amplifier pairs, TIA_OUT and LPT forced about the replica's filtered level
* VCOR is held on VREF, so the output offset loop is open and its OTA current is read in vcor.
alter rtia = 1e-3
alter rlpt = 1e-3
alter rcor = 1e-3
dc vtia -0.2 0.2 0.005
let out = v(outp) - v(outn)
let cm = 0.5 * (v(outp) + v(outn))
let sense = -i(vcor)
wrdata post_main out cm sense
destroy all
dc vlpt -0.2 0.2 0.005
let out = v(outp) - v(outn)
wrdata post_mean out
destroy all

* output offset loop: correction gain against VCOR, and the capacitance of its node
dc vcor -0.02 0.02 0.001
let out = v(outp) - v(outn)
wrdata post_correction out
destroy all
alter vcor acmag = 1
ac lin 1 1e6 1e6
let cnode = abs(imag(i(vcor))) / (2 * 3.14159265358979 * 1e6)
echo offset_node_f = $&cnode
alter vcor acmag = 0
.endc
.end
