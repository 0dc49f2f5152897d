tiltrim_caparray testbench: capacitance per bit, trim step, reset residual and leakage

* supply
VSUP vsup 0 {vdd}
RSUP vsup VDD 10
VHI hi 0 {vdd}

* capacitance: RAMP held at mid-ramp with a 1 MHz probe, RST low
VRAMP rampa 0 dc 0.15 ac 1
RRSTA 0 rsta 1k
VF0 f0 0 0
VF1 f1 0 0
VF2 f2 0 0
VF3 f3 0 0
VF4 f4 0 0
VF5 f5 0 0
VF6 f6 0 0
VR0 r0 0 0
VR1 r1 0 0
RF0 f0 fc0 1k
RF1 f1 fc1 1k
RF2 f2 fc2 1k
RF3 f3 fc3 1k
RF4 f4 fc4 1k
RF5 f5 fc5 1k
RF6 f6 fc6 1k
RR0 r0 range0 1k
RR1 r1 range1 1k
XAC VDD 0 rampa rsta range0 range1 fc0 fc1 fc2 fc3 fc4 fc5 fc6 tiltrim_caparray

* reset of the largest trimmed C (RANGE = 11, FC = 22) from 0.3 V
VRST rstp 0 pulse(0 {vdd} 10n 1n 1n 10u 20u)
RRST rstp rstt 1k
RHR0 hi rt0 1k
RHR1 hi rt1 1k
RLF0 0 ft0 1k
RHF1 hi ft1 1k
RHF2 hi ft2 1k
RLF3 0 ft3 1k
RHF4 hi ft4 1k
RLF5 0 ft5 1k
RLF6 0 ft6 1k
XTR VDD 0 rampt rstt rt0 rt1 ft0 ft1 ft2 ft3 ft4 ft5 ft6 tiltrim_caparray
* off plates start where a ramp leaves them, at the RAMP voltage
.ic v(rampt)=0.3 v(xtr.xf0)=0.3 v(xtr.xf3)=0.3 v(xtr.xf5)=0.3 v(xtr.xf6)=0.3

* leakage: every switch off, RAMP stepped to 0.3 V so that the off bit
* plates follow it, as at the top of a ramp
VLK rampl 0 pwl(0 0 200n 0 1u 0.3)
XLK VDD 0 rampl 0 0 0 0 0 0 0 0 0 0 tiltrim_caparray

* The same at DC, where the off plates settle near VSS and only the reset
* switch leaks. The off plates are never reset, so over many periods their
* switches should return most of the charge they leak and the settled
* figure applies. That has not been simulated over many periods yet.
VLD rampd 0 0.3
XLD VDD 0 rampd 0 0 0 0 0 0 0 0 0 0 tiltrim_caparray

.option method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16

.control
set num_threads=1

* reset and leakage
tran 1n 4u 0 50n
meas tran vres find v(rampt) at=160.5n
meas tran ileak avg i(vlk) from=3u to=4u
meas tran ileakdc avg i(vld) from=3u to=4u
let residual = abs(vres) * 1000
let leak = -ileak * 1e12
echo "reset_residual_mv = $&residual"
echo "leak_pa = $&leak"
let leak = -ileakdc * 1e12
echo "leak_settled_pa = $&leak"
let vddv = v(vsup)[0]
set vdds = "$&vddv"
destroy all

* one AC point per switch; C of every code is then built from these
* per-bit values, which is exact because the branches do not interact
set twopi = 6.283185307
ac lin 1 1meg 1meg
let cx = -imag(i(vramp)) / ($twopi * 1e6)
set cbase = "$&cx"
foreach bit 0 1 2 3 4 5 6
 alter vf{$bit} dc = $vdds
 ac lin 1 1meg 1meg
 let cx = -imag(i(vramp)) / ($twopi * 1e6) - $cbase
 set cf{$bit} = "$&cx"
 let cff = cx * 1e15
 echo "c_fc{$bit}_ff = $&cff"
 alter vf{$bit} dc = 0
end
foreach bit 0 1
 alter vr{$bit} dc = $vdds
 ac lin 1 1meg 1meg
 let cx = -imag(i(vramp)) / ($twopi * 1e6) - $cbase
 set cr{$bit} = "$&cx"
 let cpf = cx * 1e12
 echo "c_range{$bit}_pf = $&cpf"
 alter vr{$bit} dc = 0
end
let cpf = $cbase * 1e12
echo "c_base_pf = $&cpf"

* C per FC code in each window, steps between adjacent codes, and the
* gap between the top of one window and the bottom of the next
let fc = vector(128)
let cw = $cbase + $cf0 * (fc % 2)
let cw = cw + $cf1 * (floor(fc / 2) % 2) + $cf2 * (floor(fc / 4) % 2)
let cw = cw + $cf3 * (floor(fc / 8) % 2) + $cf4 * (floor(fc / 16) % 2)
let cw = cw + $cf5 * (floor(fc / 32) % 2) + $cf6 * (floor(fc / 64) % 2)
let step = abs(cw[1,127] - cw[0,126]) / cw[0,126] * 100
let worst = vecmax(step)
let ctop = cw[127] * 1e12
let cbot = cw[0] * 1e12
echo "c_w00_min_pf = $&cbot"
echo "c_w00_max_pf = $&ctop"
let g1 = (cw[0] + $cr0 - cw[127]) / cw[127] * 100
let g2 = (cw[0] + $cr0 + $cr1 - cw[127] - $cr0) / (cw[127] + $cr0) * 100
let ctop = (cw[127] + $cr0) * 1e12
let cbot = (cw[0] + $cr0) * 1e12
echo "c_w01_min_pf = $&cbot"
echo "c_w01_max_pf = $&ctop"
let ctop = (cw[127] + $cr0 + $cr1) * 1e12
let cbot = (cw[0] + $cr0 + $cr1) * 1e12
echo "c_w11_min_pf = $&cbot"
echo "c_w11_max_pf = $&ctop"
let cw = cw + $cr0
let step = abs(cw[1,127] - cw[0,126]) / cw[0,126] * 100
let worst = max(worst, vecmax(step))
let cw = cw + $cr1
let step = abs(cw[1,127] - cw[0,126]) / cw[0,126] * 100
let worst = max(worst, vecmax(step))
let worst = max(worst, max(g1, g2))
echo "gap_01_pct = $&g1"
echo "gap_11_pct = $&g2"
echo "step_pct = $&worst"
.endc
.end
