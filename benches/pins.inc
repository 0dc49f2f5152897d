* tiltrim pin drivers and loads
* A deck sets vsupply, vripple, tc, tcr, range, fc and ten.

* Runs start unpowered (uic), so VDD and the code inputs rise together over
* tramp. A step from zero stalls the first time point.
.param tramp=1u

* supply, with a 1 MHz square ripple of vripple peak to peak after the ramp
* Without ripple the pulse gets one long period, because its edges would
* otherwise force a time point every 0.5 us and cost half as much CPU again.
.param ripple_width = {vripple > 0 ? 499n : 1}
.param ripple_period = {vripple > 0 ? 1u : 2}
VDD vdd_src vdd_ripple pwl(0 0 {tramp} {vsupply - vripple/2})
VRIPPLE vdd_ripple 0 pulse(0 {vripple} {tramp} 1n 1n {ripple_width} {ripple_period})
RVDD vdd_src vdd 10

* reference
VREF vref_src 0 0.3
RREF vref_src vref 10k

* code bits
.param tcu = {tc < 0 ? tc + 16 : tc}
.param tc0 = {tcu - 2*floor(tcu/2)}
.param tc1 = {floor(tcu/2) - 2*floor(tcu/4)}
.param tc2 = {floor(tcu/4) - 2*floor(tcu/8)}
.param tc3 = {floor(tcu/8) - 2*floor(tcu/16)}
.param tcr0 = {tcr - 2*floor(tcr/2)}
.param tcr1 = {floor(tcr/2) - 2*floor(tcr/4)}
.param range0 = {range - 2*floor(range/2)}
.param range1 = {floor(range/2) - 2*floor(range/4)}
.param fc0 = {fc - 2*floor(fc/2)}
.param fc1 = {floor(fc/2) - 2*floor(fc/4)}
.param fc2 = {floor(fc/4) - 2*floor(fc/8)}
.param fc3 = {floor(fc/8) - 2*floor(fc/16)}
.param fc4 = {floor(fc/16) - 2*floor(fc/32)}
.param fc5 = {floor(fc/32) - 2*floor(fc/64)}
.param fc6 = {floor(fc/64) - 2*floor(fc/128)}

* digital inputs through 1 kohm, 1 ns edges
VEN en_src 0 pulse(0 {vsupply} {ten} 1n 1n 1 2)
REN en_src en 1k
VTC0 tc0_src 0 pwl(0 0 {tramp} {vsupply*tc0})
RTC0 tc0_src tc0 1k
VTC1 tc1_src 0 pwl(0 0 {tramp} {vsupply*tc1})
RTC1 tc1_src tc1 1k
VTC2 tc2_src 0 pwl(0 0 {tramp} {vsupply*tc2})
RTC2 tc2_src tc2 1k
VTC3 tc3_src 0 pwl(0 0 {tramp} {vsupply*tc3})
RTC3 tc3_src tc3 1k
VTCR0 tcr0_src 0 pwl(0 0 {tramp} {vsupply*tcr0})
RTCR0 tcr0_src tcr0 1k
VTCR1 tcr1_src 0 pwl(0 0 {tramp} {vsupply*tcr1})
RTCR1 tcr1_src tcr1 1k
VRANGE0 range0_src 0 pwl(0 0 {tramp} {vsupply*range0})
RRANGE0 range0_src range0 1k
VRANGE1 range1_src 0 pwl(0 0 {tramp} {vsupply*range1})
RRANGE1 range1_src range1 1k
VFC0 fc0_src 0 pwl(0 0 {tramp} {vsupply*fc0})
RFC0 fc0_src fc0 1k
VFC1 fc1_src 0 pwl(0 0 {tramp} {vsupply*fc1})
RFC1 fc1_src fc1 1k
VFC2 fc2_src 0 pwl(0 0 {tramp} {vsupply*fc2})
RFC2 fc2_src fc2 1k
VFC3 fc3_src 0 pwl(0 0 {tramp} {vsupply*fc3})
RFC3 fc3_src fc3 1k
VFC4 fc4_src 0 pwl(0 0 {tramp} {vsupply*fc4})
RFC4 fc4_src fc4 1k
VFC5 fc5_src 0 pwl(0 0 {tramp} {vsupply*fc5})
RFC5 fc5_src fc5 1k
VFC6 fc6_src 0 pwl(0 0 {tramp} {vsupply*fc6})
RFC6 fc6_src fc6 1k

* the oscillator and its clock load
XDUT vdd 0 vref en tc0 tc1 tc2 tc3 tcr0 tcr1 range0 range1 fc0 fc1 fc2 fc3 fc4 fc5 fc6 clk tiltrim
CCLK clk 0 50f
