tiltrim_rnet switch testbench: worst conducting TC switch over the 64 codes

* supply and code inputs
VSUP vsup 0 {vdd}
RSUP vsup VDD 10
VTOP TOP 0 0.3
VB0 b0 0 0
VB1 b1 0 0
VB2 b2 0 0
VB3 b3 0 0
VBR0 br0 0 0
VBR1 br1 0 0
RB0 b0 TC0 1k
RB1 b1 TC1 1k
RB2 b2 TC2 1k
RB3 b3 TC3 1k
RBR0 br0 TCR0 1k
RBR1 br1 TCR1 1k

XDUT VDD 0 TOP TC0 TC1 TC2 TC3 TCR0 TCR1 tiltrim_rnet

.control
set num_threads=1
op
let vddv = v(vsup)
set vdds = "$&vddv"
setplot const
let weights = vector(6) * 0
let weights[0] = 1
let weights[1] = 2
let weights[2] = 4
let weights[3] = 8
let weights[4] = 14
let weights[5] = 14
set worst = 0
set worstsource = 0

foreach r1 0 1
 foreach r0 0 1
  foreach s3 0 1
   foreach s2 0 1
    foreach s1 0 1
     foreach s0 0 1
      alter vb0 dc = $s0 * $vdds
      alter vb1 dc = $s1 * $vdds
      alter vb2 dc = $s2 * $vdds
      alter vb3 dc = $s3 * $vdds
      alter vbr0 dc = $r0 * $vdds
      alter vbr1 dc = $r1 * $vdds
      op
      let itop = -i(vtop)

*     pair 5 is TCR1 at the top of the switched section
      let vs5 = v(xdut.pr1) - v(xdut.mr1)
      let vh5 = v(xdut.mr1) - v(xdut.pr0)
      let vs4 = v(xdut.pr0) - v(xdut.mr0)
      let vh4 = v(xdut.mr0) - v(xdut.p3)
      let vs3 = v(xdut.p3) - v(xdut.m3)
      let vh3 = v(xdut.m3) - v(xdut.p2)
      let vs2 = v(xdut.p2) - v(xdut.m2)
      let vh2 = v(xdut.m2) - v(xdut.p1)
      let vs1 = v(xdut.p1) - v(xdut.m1)
      let vh1 = v(xdut.m1) - v(xdut.p0)
      let vs0 = v(xdut.p0) - v(xdut.m0)
      let vh0 = v(xdut.m0)
      let bottom5 = v(xdut.pr0)
      let bottom4 = v(xdut.p3)
      let bottom3 = v(xdut.p2)
      let bottom2 = v(xdut.p1)
      let bottom1 = v(xdut.p0)
      let bottom0 = 0

*     The shorted segment still carries V/R_seg, so the switch current is
*     corrected with the nominal segment (1.1 kohm a unit).
      foreach pair 0 1 2 3 4 5
       let units = const.weights[$pair]
       let vsil = vs{$pair}
       let vhigh = vh{$pair}
       let vlow = min(vsil, vhigh)
       let rsw = vlow / (itop - vlow / (1100 * units))
       if rsw > $worst
        set worst = "$&rsw"
       end
       let source = 1000 * (bottom{$pair} + vhigh)
       if vhigh < vsil
        let source = 1000 * bottom{$pair}
       end
       if source > $worstsource
        set worstsource = "$&source"
       end
      end
      destroy all
     end
    end
   end
  end
 end
end

echo "switch_ohm = $worst"
echo "switch_source_mv = $worstsource"
.endc
.end
