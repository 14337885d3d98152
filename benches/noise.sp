integrator noise of one window, estimate from .noise plus sampled kT/C
* The reset sample sees both hold capacitors with the output near 0.2 V, the signal sample c_sig
* alone with the output near 0.67 V. mislope.noise weights both spectra by the double sampling and
* adds kT/C of both hold capacitors.
.include $ROOT/benches/integrator_fixture.spice
.param vout=0.2 reset_sample=1
.option sparse

* integrating state
vreset reset 0 0
vreset_fine reset_fine 0 0
vclear clear 0 0
vconnect connect_src 0 {vdd}
vconnect_fine connect_fine_src 0 {vdd}
vsample_rst sample_rst_src 0 {vdd*reset_sample}
vsample_sig sample_sig_src 0 {vdd}
rconnect connect_src connect 1k
rconnect_fine connect_fine_src connect_fine 1k
rsample_rst sample_rst_src sample_rst 1k
rsample_sig sample_sig_src sample_sig 1k

* detector input for the input-referred spectrum
idet in 0 dc 0 ac 1

* operating point fixture, open above a few hertz
efix fix 0 vol='v(out) - {vout} + v(vcm_pin)'
lfix fix in 1e15

.control
set num_threads=1
noise v(rst_hold) idet dec 20 1e3 2e9
setplot noise1
wrdata noise_reset.txt onoise_spectrum
setplot const
alterparam vout=0.67
alterparam reset_sample=0
reset
noise v(sig_hold) idet dec 20 1e3 2e9
setplot noise3
wrdata noise_signal.txt onoise_spectrum
.endc
.end
