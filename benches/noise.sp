maincompress noise at the second integration

* Phases are held as in the second integration (phi_b and sample on). The
* integrator has no DC path of its own, so an inductor from ota_out to sum
* sets its operating point and is open in band. The gate gets its DC level
* the same way. Inductors and current sources make no noise.
*
* Every sweep starts at 1 kHz. A burst of frames lasts about 600 us, so
* noise below 1 kHz is an offset of the burst, and from 1 kHz up the OTA
* input, the vref line and the follower chain reach the held value with a
* weight near 1, flicker included.

.include fixture.sp

.param out_level=0.5

Vrst_phase rst vss 0
Vpre_phase pre vss 0
Vunity_phase unity vss 0
Vphi_a_phase phi_a vss 0
Vphi_b_phase phi_b vss {vdd}
Vsample_phase sample vss {vdd}

Ldc xchan.ota_out level 1meg
Vlevel level xchan.sum {out_level-vref_level}
Lgate xchan.vrst in 1meg

* Held open until the last noise run, which shorts ota_out to find what each
* source adds after it (the follower and its bias) apart from what it adds
* through the integrator.
Chold xchan.ota_out vss 0

* AC drives: charge at the gate, a voltage on the OTA input through the vref
* line, and a current into sum
Itest vss in dc 0 ac 1
Iinput vss vref dc 0 ac 0
Ifeedback vss xchan.sum dc 0 ac 0

.control
set num_threads=1
set sqrnoise
* ngspice's noise analysis does not run with KLU, which the channel's runs use
option sparse
op

ac dec 10 1k 10meg
wrdata noise_gain.txt mag(v(xchan.ota_out)) mag(v(out))

alter @itest[acmag] = 0
alter @iinput[acmag] = 1
ac dec 20 1k 20g
wrdata noise_input.txt real(v(xchan.sum)) imag(v(xchan.sum)) real(v(xchan.ota_out)) imag(v(xchan.ota_out)) real(v(out)) imag(v(out)) real(v(xchan.xfilter.plate_b)-v(xchan.xfilter.plate_a)) imag(v(xchan.xfilter.plate_b)-v(xchan.xfilter.plate_a))

alter @iinput[acmag] = 0
alter @ifeedback[acmag] = 1
ac dec 20 1k 20g
wrdata noise_feedback.txt real(v(xchan.sum)) imag(v(xchan.sum)) real(v(xchan.ota_out)) imag(v(xchan.ota_out))

alter @ifeedback[acmag] = 0
alter @itest[acmag] = 1
noise v(xchan.ota_out) itest dec 20 1k 20g 1
* the spectral densities are the plot before the integrated noise
setplot previous
set filetype=ascii
write noise_ota.raw all
alter chold = 1
noise v(out) itest dec 20 1k 20g 1
setplot previous
write noise_direct.raw all
.endc
.end
