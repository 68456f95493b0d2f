maincompress integrator and follower frames for the channel model

* A settling frame, an empty frame and a one-photon frame as in the frame
* bench, then four frames with a current step into sum from cycle 9 to the
* middle of cycle 24 in place of a photon. The step is steady through the
* second integration, as the stage's step is after a photon, so ota_out and
* out at the sample opening give the integrator's output against charge and
* the follower's held output against ota_out.

.include fixture.sp
.include sequencer.sp

.param tclk=6n tframe={37*tclk} tfirst=93.1n
.param photon_current={3000*1.602176634e-19/12n}
.param step1=0.1u step2=1u step3=2u step4=3u

Ione in vss PULSE(0 {photon_current} {tfirst+2*tframe+9*tclk} 2n 2n 10n 1)
Istep1 vss xchan.sum PULSE(0 {step1} {tfirst+3*tframe+9*tclk} 1n 1n {15.5*tclk} 1)
Istep2 vss xchan.sum PULSE(0 {step2} {tfirst+4*tframe+9*tclk} 1n 1n {15.5*tclk} 1)
Istep3 vss xchan.sum PULSE(0 {step3} {tfirst+5*tframe+9*tclk} 1n 1n {15.5*tclk} 1)
Istep4 vss xchan.sum PULSE(0 {step4} {tfirst+6*tframe+9*tclk} 1n 1n {15.5*tclk} 1)

.options reltol=1e-3
.control
set num_threads=1
save v(out) v(sample) v(xchan.ota_out) v(in)
tran 0.05n 1660n 0 1n
wrdata model_integrator.txt v(out) v(sample) v(xchan.ota_out) v(in)
.endc
.end
