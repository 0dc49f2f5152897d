tiltrim_caparray trim step: capacitance of whole codes and the steps between adjacent ones

* IFB is an ideal source with 100 Mohm in parallel, standing in for the mirror output.
.param ifb=50n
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

* RAMP held at mid ramp with a small-signal probe, RST low
VRAMP rampa 0 dc 0.15 ac 1
VAC rampa rampac 0
IIFB 0 ifba {ifb}
RIFB ifba 0 100meg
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

.control
set num_threads=1
set vdds = "$&vddc"
set twopi = 6.283185307
save vac#branch

* One small-signal point at 10 kHz per whole code, inside the follower's
* bandwidth. Plates couple to one another, so a code is never built from
* single bits. The codes are the bottom of RANGE 00, where a step is largest,
* with the first carry of every bit, and the window ends at each gap.
* Code 128 + FC is RANGE 01, and 384 + FC is RANGE 11.
foreach code 0 1 2 3 4 7 8 15 16 31 32 63 64 127 128 255 384
 let word = $code
 foreach bit 0 1 2 3 4 5 6
  let level = floor(word / 2^$bit) % 2 * $vdds
  alter vf{$bit} dc = $&level
 end
 foreach bit 0 1
  let level = floor(word / 2^($bit + 7)) % 2 * $vdds
  alter vr{$bit} dc = $&level
 end
 ac lin 1 10k 10k
 let cx = imag(i(vac)) / ($twopi * 1e4)
 set c{$code} = "$&cx"
 destroy all
end
let cpf = $c0 * 1e12
echo "c_base_pf = $&cpf"

* steps between adjacent codes, and the gaps between windows
let step = vector(8)
let step[0] = abs($c1 - $c0) / $c0 * 100
let step[1] = abs($c2 - $c1) / $c1 * 100
let step[2] = abs($c3 - $c2) / $c2 * 100
let step[3] = abs($c4 - $c3) / $c3 * 100
let step[4] = abs($c8 - $c7) / $c7 * 100
let step[5] = abs($c16 - $c15) / $c15 * 100
let step[6] = abs($c32 - $c31) / $c31 * 100
let step[7] = abs($c64 - $c63) / $c63 * 100
let s01 = step[0]
let s12 = step[1]
let s23 = step[2]
let s34 = step[3]
let s78 = step[4]
let s1516 = step[5]
let s3132 = step[6]
let s6364 = step[7]
echo "step_0_1_pct = $&s01"
echo "step_1_2_pct = $&s12"
echo "step_2_3_pct = $&s23"
echo "step_3_4_pct = $&s34"
echo "step_7_8_pct = $&s78"
echo "step_15_16_pct = $&s1516"
echo "step_31_32_pct = $&s3132"
echo "step_63_64_pct = $&s6364"
let g1 = ($c128 - $c127) / $c127 * 100
let g2 = ($c384 - $c255) / $c255 * 100
echo "gap_01_pct = $&g1"
echo "gap_11_pct = $&g2"

* An overlap of two windows is no step.
let worst = max(vecmax(step), max(g1, g2))
echo "step_pct = $&worst"
.endc
.end
