tiltrim_rnet testbench: string resistance per TC code and switch resistance

* supply and code inputs
VSUP vsup 0 {vdd}
RSUP vsup VDD 10
VTOP TOP 0 0.3
VB0 b0 0 0
VB1 b1 0 0
VB2 b2 0 0
VB3 b3 0 0
RB0 b0 TC0 1k
RB1 b1 TC1 1k
RB2 b2 TC2 1k
RB3 b3 TC3 1k

XDUT VDD 0 TOP TC0 TC1 TC2 TC3 tiltrim_rnet

.control
set num_threads=1
op
let vddv = v(vsup)
set vdds = "$&vddv"
set worst = 0

* all 16 codes, TC3 is the sign bit
foreach s3 0 1
 foreach s2 0 1
  foreach s1 0 1
   foreach s0 0 1
    alter vb0 dc = $s0 * $vdds
    alter vb1 dc = $s1 * $vdds
    alter vb2 dc = $s2 * $vdds
    alter vb3 dc = $s3 * $vdds
    op
    let itop = -i(vtop)
    let code = $s0 + 2 * $s1 + 4 * $s2 - 8 * $s3
    let mag = abs(code)
    let rk = 0.3 / itop / 1000
    if code < 0
     set label = m{$&mag}
    else
     set label = {$&mag}
    end
    echo "r_code_{$label}_kohm = $&rk"
    if code = 0
     echo "r_kohm = $&rk"
    end

*   voltage across each pair's rsil and rhigh segment
    let vs3 = v(xdut.p3) - v(xdut.m3)
    let vh3 = v(xdut.m3) - v(xdut.p2)
    let vs2 = v(xdut.p2) - v(xdut.m2)
    let vh2 = v(xdut.m2) - v(xdut.p1)
    let vs1 = v(xdut.p1) - v(xdut.m1)
    let vh1 = v(xdut.m1) - v(xdut.p0)
    let vs0 = v(xdut.p0) - v(xdut.m0)
    let vh0 = v(xdut.m0)

*   The shorted segment still carries V/R_seg, so the switch current is
*   corrected with the nominal segment value (2^i units of 1.1 kohm).
    foreach bit 0 1 2 3
     let useg = 1100 * 2 ^ $bit
     let vlow = min(vs{$bit}, vh{$bit})
     let rsw = vlow / (itop - vlow / useg)
     if rsw > $worst
      set worst = "$&rsw"
     end
    end
    destroy all
   end
  end
 end
end
echo "switch_ohm = $worst"
.endc
.end
