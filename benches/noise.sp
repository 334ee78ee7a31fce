* noise: input-referred current noise at 10 kHz with the channel integrating, an estimate from .noise

* The detectors are behavioural and noiseless, and the bench's reference resistors are
* made noiseless, so only the channel's own devices add noise. vint is held at the reset
* level through a noiseless resistor; the input is a current beside the active detector.

.include spice/frontend.spice

xfe vdd vss det_a det_b gn gp gn gp vint vref_a vref_b vbn frontend
xcint vint cs hold vss cint
xintg vdd vss vint cs vrst rst rstb mode modeb park parkb intg
xsh vdd vss vint hold vrst smp smpb pre preb sh

* integrating in the 10 us mode: reset, sample and pre-charge open, slow capacitor parked
vrst_off rst 0 0
vrstb_off rstb 0 {vdd}
vmode_off mode 0 0
vmodeb_off modeb 0 {vdd}
vpark_on park 0 {vdd}
vparkb_on parkb 0 0
vsmp_off smp 0 0
vsmpb_off smpb 0 {vdd}
vpre_off pre 0 0
vpreb_off preb 0 {vdd}

vvss vss 0 0
vvdd vdd 0 {vdd}
rref_a vref_a_src vref_a 1k noisy=0
vref_a vref_a_src 0 0.5
rref_b vref_b_src vref_b 1k noisy=0
vref_b vref_b_src 0 2.9
rrst vrst_src vrst 1k noisy=0
vrst vrst_src 0 2.25
vblind vblind 0 3.4
bdet_a det_a 0 i = v(det_a) / 100k
bdet_b vblind det_b i = (v(vblind) - v(det_b)) / 100k
cdet_a det_a 0 2p
cdet_b det_b 0 2p
rhold vint vrst 10meg noisy=0
iin det_a 0 dc 0 ac 1

.control
set num_threads=1
noise v(vint) iin dec 10 10k 10.1k 1
setplot noise1
let input_pa = mean(inoise_spectrum) * 1e12
print input_pa
print all > noise_detail.txt

* spectrum for the datasheet, after the 10 kHz point so input_pa and the detail stay as they were
noise v(vint) iin dec 10 10 10meg
setplot noise3
set wr_singlescale
set wr_vecnames
wrdata noise_spectrum.txt inoise_spectrum onoise_spectrum
.endc
.end
