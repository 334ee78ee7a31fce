* model blocks: capacitance, injection currents and follower transfer of the channel

* The channel's analog part is held in one switch state at a time, with vint
* and the hold driven by sources at each level. The sources' currents give the loops'
* efficiency and the leakage, and an ac run at 10 kHz gives each node's capacitance,
* loops' load included. The window joins the hold for its last 40 %, so both the
* hold-open and the joined capacitance are taken.

.include "$ROOT/spice/haibdi.spice"

xdut vdd vddd vss det_a det_b vref_a vref_b vrst vint hold out rst_l pre_l smp_l mode_l park_l haibdi_core

* the sequencer's outputs held in one state
vrst_l rst_l 0 0
vpre_l pre_l 0 0
vsmp_l smp_l 0 0
vmode_l mode_l 0 0
vpark_l park_l 0 {vddd}

* supplies, references and detectors as in the channel testbench
vvss vss 0 0
vvdd vdd 0 {vdd}
vvddd vddd 0 {vddd}
vref_a vref_a 0 0.5
vref_b vref_b 0 2.9
vrst vrst 0 2.25
vblind vblind 0 3.4
vdt dtk 0 0
bdet_a det_a 0 i = v(det_a) / (100k * (1 - 0.0316 * v(dtk)))
bdet_b vblind det_b i = (v(vblind) - v(det_b)) / 100k
cdet_a det_a 0 2p
cdet_b det_b 0 2p
cout out 0 1p

* level sources; the hold's is cut off while the sample switch joins it to vint
vvint vint 0 dc 2.25 ac 0
vhold hold_src 0 dc 2.25 ac 0
rhold hold_src hold 1

.csparam vddd_value = {vddd}

.option reltol=1e-6 abstol=1e-15 vntol=1e-9

.control
set num_threads=1
* Sources are changed with alter, because a reset reloads the kit's models. Vectors
* live in the plot of their own analysis, so each result is kept as a variable.
let two_pi_f = 2 * 3.141592653589793 * 10k
set two_pi_f = $&two_pi_f
echo "level i_dark i_active i_blind det_a det_b out c_vint_fast c_vint_slow c_hold c_joined_fast c_joined_slow" > blocks.txt
foreach value 1.0 1.04 1.15 1.3 1.5 1.7 1.9 2.1 2.25 2.3
  alter @vvint[dc] = $value
  alter @vhold[dc] = $value

  * currents and follower at dark, hold open, 10 us window
  op
  let result = i(vvint)
  set i_dark = $&result
  let result = v(det_a)
  set det_a = $&result
  let result = v(det_b)
  set det_b = $&result
  let result = v(out)
  set out = $&result

  * a 20 nA step of the active detector, then a 20 nA step of the blind one
  alter @vdt[dc] = 0.126078
  op
  let result = i(vvint)
  set i_active = $&result
  alter @vdt[dc] = 0
  alter @vblind[dc] = 3.402
  op
  let result = i(vvint)
  set i_blind = $&result
  alter @vblind[dc] = 3.4

  * capacitance at vint with the hold open, each window
  alter @vvint[acmag] = 1
  ac lin 1 10k 10k
  let result = imag(i(vvint)) / $two_pi_f
  set c_vint_fast = $&result
  alter @vmode_l[dc] = $&vddd_value
  alter @vpark_l[dc] = 0
  ac lin 1 10k 10k
  let result = imag(i(vvint)) / $two_pi_f
  set c_vint_slow = $&result

  * the hold alone
  alter @vvint[acmag] = 0
  alter @vhold[acmag] = 1
  ac lin 1 10k 10k
  let result = imag(i(vhold)) / $two_pi_f
  set c_hold = $&result

  * vint joined to the hold, each window
  alter @vhold[acmag] = 0
  alter @vvint[acmag] = 1
  alter @vsmp_l[dc] = $&vddd_value
  alter @rhold[resistance] = 1e15
  ac lin 1 10k 10k
  let result = imag(i(vvint)) / $two_pi_f
  set c_joined_slow = $&result
  alter @vmode_l[dc] = 0
  alter @vpark_l[dc] = $&vddd_value
  ac lin 1 10k 10k
  let result = imag(i(vvint)) / $two_pi_f
  set c_joined_fast = $&result

  * back to the hold open
  alter @vvint[acmag] = 0
  alter @vsmp_l[dc] = 0
  alter @rhold[resistance] = 1

  echo "$value $i_dark $i_active $i_blind $det_a $det_b $out $c_vint_fast $c_vint_slow $c_hold $c_joined_fast $c_joined_slow" >> blocks.txt
end

* dark current below and above the range, for the clamps
dc vvint 0.5 0.92 0.03
wrdata sweep_low.txt i(vvint)
dc vvint 2.33 2.81 0.04
wrdata sweep_high.txt i(vvint)
.endc
.end
