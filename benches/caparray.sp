tiltrim_caparray testbench: capacitance per bit, trim step and reset

* IFB and the ramp current are ideal sources with 100 Mohm in parallel,
* standing in for the mirror outputs in this bench only.
.param ifb=50n ramp_current=187.5n
.csparam vddc={vdd}
.option method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16

* supply and static inputs, through 1 kohm
VSUP vsup 0 {vdd}
RSUP vsup VDD 10
* 5 pF of decoupling, as in the top level
XCDEC VDD 0 cap_cmim w=57.7u l=57.7u
VHI hi 0 {vdd}
RHI hi bith 1k
RLO 0 bitl 1k

* The array under test for capacitance. RAMP is held at mid ramp with a
* small-signal probe, and RST is low.
VRAMP rampa 0 dc 0.15 ac 1
VAC rampa rampac 0
IIFBA 0 ifba {ifb}
RIFBA ifba 0 100meg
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
XAC VDD 0 bith rampac bitl ifba range0 range1 fc0 fc1 fc2 fc3 fc4 fc5 fc6 tiltrim_caparray

* The array under reset. RAMP is charged by I_C and reset through RST from
* an inverter sized as the comparator's RST driver, with its wire, at
* RANGE 11, FC 22 and a single pulse.
IRAMP 0 rampt {ramp_current}
RRAMP rampt 0 100meg
IIFBT 0 ifbt {ifb}
RIFBT ifbt 0 100meg
VRST rstin 0 pulse({vdd} 0 10n 1n 1n 300n 1)
RRST rstin rstinr 1k
XDRP rstt rstinr VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XDRN rstt rstinr 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
CWRST rstt 0 10f
VT0 t0 0 0
VT1 t1 0 {vdd}
VT2 t2 0 {vdd}
VT3 t3 0 0
VT4 t4 0 {vdd}
VT5 t5 0 0
VT6 t6 0 0
VTR0 tr0 0 {vdd}
VTR1 tr1 0 {vdd}
RT0 t0 tfc0 1k
RT1 t1 tfc1 1k
RT2 t2 tfc2 1k
RT3 t3 tfc3 1k
RT4 t4 tfc4 1k
RT5 t5 tfc5 1k
RT6 t6 tfc6 1k
RTR0 tr0 trange0 1k
RTR1 tr1 trange1 1k
XTR VDD 0 bith rampt rstt ifbt trange0 trange1 tfc0 tfc1 tfc2 tfc3 tfc4 tfc5 tfc6 tiltrim_caparray
.ic v(rampt)=0.3

.control
set num_threads=1
set vdds = "$&vddc"

* reset of the largest trimmed C (RANGE 11, FC 22) from 0.3 V, with I_C
* flowing as in the oscillator
save rampt rstt
tran 0.1n 400n 0 1n
let half = $vdds / 2
meas tran trst when v(rstt)=half rise=1
let tat = trst + 150e-9
meas tran vres find v(rampt) at=$&tat
let residual = abs(vres) * 1000
echo "reset_residual_mv = $&residual"
destroy all

* one small-signal point per switch at 10 kHz, well inside the follower's
* bandwidth as on a ramp; C of every code is then built from these
* per-bit values, which is exact because the branches do not interact
set twopi = 6.283185307
save vac#branch
ac lin 1 10k 10k
let cx = imag(i(vac)) / ($twopi * 1e4)
set cbase = "$&cx"
foreach bit 0 1 2 3 4 5 6
 alter vf{$bit} dc = $vdds
 ac lin 1 10k 10k
 let cx = imag(i(vac)) / ($twopi * 1e4) - $cbase
 set cf{$bit} = "$&cx"
 let cff = cx * 1e15
 echo "c_fc{$bit}_ff = $&cff"
 alter vf{$bit} dc = 0
end
foreach bit 0 1
 alter vr{$bit} dc = $vdds
 ac lin 1 10k 10k
 let cx = imag(i(vac)) / ($twopi * 1e4) - $cbase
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
