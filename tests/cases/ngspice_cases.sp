Wrdata samples for the measure tests
* rc step, tau = 1 us
V1 in 0 dc 0 pulse(0 1 1u 1n 1n 100u 200u)
R1 in out 1k
C1 out 0 1n
* rc ac, pole at 159.15 kHz
Va ina 0 dc 0 ac 1
Ra ina outa 1k
Ca outa 0 1n
* two 2k resistors in parallel across 1 nF, pole at 159.15 kHz
Vn inn 0 dc 0 ac 1
Rn1 inn outn 2k
Rn2 outn 0 2k
Cn outn 0 1n
* single-pole loop gain, A0 = 1000, pole at 1 kHz
Vl inl 0 dc 0 ac 1
El midl 0 inl 0 1000
Rl midl outl 1k
Cl outl 0 159.1549431n
* two-pole loop gain, A0 = 1000, poles at 1 kHz and 1 MHz
Et midt 0 inl 0 1000
Rt1 midt p1 1k
Ct1 p1 0 159.1549431n
Et2 buft 0 p1 0 1
Rt2 buft outt 1k
Ct2 outt 0 159.1549431p
.options reltol=1e-6 abstol=1e-15 vntol=1e-9
.control
set wr_singlescale
set wr_vecnames
set sqrnoise
tran 50n 5u 0 50n
wrdata rc_tran.txt v(in) v(out)
tran 1u 40u 0 1u
wrdata rc_tran_settled.txt v(out)
ac dec 2 1k 10meg
wrdata rc_ac.txt v(outa) v(ina)
ac dec 10 1 1g
let loopgain = v(outl)
wrdata loop_one_pole.txt loopgain
let loopgain = v(outt)
wrdata loop_two_pole.txt loopgain
let loopgain = -v(outt)
wrdata loop_inverted.txt loopgain
noise v(outn) Vn dec 10 1k 10meg 1
setplot previous
wrdata rc_noise.txt onoise_rn1 onoise_rn2 onoise_spectrum
setplot next
print onoise_total onoise_total_rn1
.endc
.end
