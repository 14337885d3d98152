integrator noise of one window, estimate from .noise
* The estimate holds the reset sample (both hold capacitors on the output near 0.2 V), the signal
* sample (c_sig alone near 0.67 V) and the ramp precharge opening after the signal sample. The
* sample switches' thermal noise reaches the hold capacitors inside .noise, so their sampled kT/C is
* already counted and is not added again. Noise cancelled by double sampling (reset, clear) and
* noise of the conversion itself (ramp current, comparator) are not included.
.include $ROOT/benches/integrator_fixture.spice
.param vout=0.2 reset_sample=1 signal_sample=1 hold_fixture=1e15
.option sparse

* integrating state
vreset reset 0 0
vreset_fine reset_fine 0 0
vclear clear 0 0
vconnect connect_src 0 {vdd}
vconnect_fine connect_fine_src 0 {vdd}
vsample_rst sample_rst_src 0 {vdd*reset_sample}
vsample_sig sample_sig_src 0 {vdd*signal_sample}
rconnect connect_src connect 1k
rconnect_fine connect_fine_src connect_fine 1k
rsample_rst sample_rst_src sample_rst 1k
rsample_sig sample_sig_src sample_sig 1k

* detector input for the input-referred spectrum
idet in 0 dc 0 ac 1

* operating point fixtures, open above a few hertz
efix fix 0 vol='v(out) - {vout} + v(vcm_pin)'
lfix fix in 1e15
* The hold nodes float once both samples are taken, so the last run holds them at DC through
* inductors. The series resistors leave them open in the first two runs and make no noise.
vhold_rst hold_rst_level 0 0.2
rhold_rst hold_rst_level hold_rst_mid {hold_fixture} noisy=0
lhold_rst hold_rst_mid rst_hold 1e15
vhold_sig hold_sig_level 0 0.67
rhold_sig hold_sig_level hold_sig_mid {hold_fixture} noisy=0
lhold_sig hold_sig_mid sig_hold 1e15

* Write every device's own spectrum, which the last argument of the noise command turns on.
* The shutter load's latch is held cleared by connect_fine; start the solver there
.nodeset v(xint.load_on)=0 v(xint.load_off)={vdd}

.control
set num_threads=1
set filetype=ascii
noise v(rst_hold) idet dec 20 1e3 2e9 1
setplot noise1
write noise_reset.raw
setplot const
alterparam vout=0.67
alterparam reset_sample=0
reset
noise v(sig_hold) idet dec 20 1e3 2e9 1
setplot noise3
write noise_signal.raw
setplot const
alterparam signal_sample=0
alterparam hold_fixture=1
reset
noise v(sig_hold, rst_hold) idet dec 20 1e3 2e9 1
setplot noise5
write noise_precharge.raw
.endc
.end
