tiltrim_rnet testbench: string resistance, TC1 and switch resistance per TCR and TC code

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

* supply sensitivity at TCR 00, TC 0
alter vsup dc = 1.08
op
let rlow = 0.3 / -i(vtop)
set rlowv = "$&rlow"
alter vsup dc = 1.32
op
let rhigh = 0.3 / -i(vtop)
set rhighv = "$&rhigh"
alter vsup dc = $vdds
let supply = 100 * ($rhighv - $rlowv) / $rlowv / 0.24
echo "r_supply_pct_v = $&supply"

* R per code, index 16 TCR + TC + 8
setplot const
let rcold = vector(64) * 0
let rroom = vector(64) * 0
let rhot = vector(64) * 0
let rcorner = vector(64) * 0
let tc1 = vector(64) * 0
let weights = vector(6) * 0
let weights[0] = 1
let weights[1] = 2
let weights[2] = 4
let weights[3] = 8
let weights[4] = 14
let weights[5] = 14
set worst = 0
set worstsource = 0
set leak = 0
set gate = 0

* Pass 0 runs at the corner's own temperature, the others set it. Vectors
* live in the const plot so that they outlive each op.
foreach pass 0 1 2 3
 if $pass = 1
  option temp=-40
 end
 if $pass = 2
  option temp=27
 end
 if $pass = 3
  option temp=85
 end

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
       let rk = 0.3 / itop / 1000
       let code = $s0 + 2 * $s1 + 4 * $s2 - 8 * $s3
       let index = 32 * $r1 + 16 * $r0 + code + 8

       if $pass = 0
        let const.rcorner[index] = rk
        let mag = abs(code)
        if code < 0
         set label = w{$r1}{$r0}_c_m{$&mag}
        else
         set label = w{$r1}{$r0}_c_{$&mag}
        end
        echo "r_{$label}_kohm = $&rk"
        if index = 8
         echo "r_kohm = $&rk"
        end

*       voltage across each pair's rsil and rhigh segment, pair 5 is TCR1 at the top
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

*       The shorted segment still carries V/R_seg, so the switch current is
*       corrected with the nominal segment value (1.1 kohm a unit). The
*       source of the conducting switch sits at the bottom of the pair plus
*       the drop across the segment that stays in.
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
       end

       if $pass = 1
        let const.rcold[index] = rk
       end
       if $pass = 2
        let const.rroom[index] = rk
       end
       if $pass = 3
        let const.rhot[index] = rk

*       well current of the minimum PMOS halves into the string
        let well = 0
        foreach device sr1 hr1 sr0 hr0 s3 h3 s2 h2 s1 h1 s0 h0
         let well = well + abs(@n.xdut.xmp{$device}.nsg13_lv_pmos[ibe])
        end
        let well = well * 1e12
        if well > $leak
         set leak = "$&well"
        end

*       gate current of the NMOS halves, which lands in the string
        let tunnel = 0
        foreach device sr1 hr1 sr0 hr0 s3 h3 s2 h2 s1 h1 s0 h0
         let tunnel = tunnel + abs(@n.xdut.xmn{$device}.nsg13_lv_nmos[ige])
        end
        let tunnel = tunnel * 1e9
        if tunnel > $gate
         set gate = "$&tunnel"
        end
       end
       destroy all
      end
     end
    end
   end
  end
 end
end

echo "switch_ohm = $worst"
echo "switch_source_mv = $worstsource"
echo "pmos_well_85c_pa = $leak"
echo "nmos_gate_85c_na = $gate"

* TCR 11 holds the same mix as TCR 00
setplot const
let same = 100 * abs(rcorner[48,63] / rcorner[0,15] - 1)
let worstsame = vecmax(same)
echo "r_tcr11_diff_pct = $&worstsame"

* TC1 and TC2 from the three temperatures, quadratic about 27 C
let cold = -67
let hot = 58
let up = rcold / rroom - 1
let down = rhot / rroom - 1
let const.tc1 = 1e6 * (up * hot ^ 2 - down * cold ^ 2) / (cold * hot * (hot - cold))
let tc2 = 1e6 * (up - tc1 / 1e6 * cold) / cold ^ 2

foreach r1 0 1
 foreach r0 0 1
  let code = -8
  while code < 8
   let index = 32 * $r1 + 16 * $r0 + code + 8
   let value = tc1[index]
   let mag = abs(code)
   if code < 0
    echo "tc1_w{$r1}{$r0}_c_m{$&mag}_ppm = $&value"
   else
    echo "tc1_w{$r1}{$r0}_c_{$&mag}_ppm = $&value"
   end
   let code = code + 1
  end
 end
end

let centre = tc1[8]
let coldr = rcold[8]
let roomr = rroom[8]
let hotr = rhot[8]
echo "r_m40c_kohm = $&coldr"
echo "r_27c_kohm = $&roomr"
echo "r_85c_kohm = $&hotr"
let curvature = tc2[8]
let step = ((tc1[15] - tc1[0]) + (tc1[31] - tc1[16]) + (tc1[47] - tc1[32])) / 45
let lowest = vecmin(tc1[0,47])
let highest = vecmax(tc1[0,47])
let overlap_rhigh = vecmax(tc1[32,47]) - vecmin(tc1[0,15])
let overlap_rsil = vecmax(tc1[0,15]) - vecmin(tc1[16,31])
let window_rsil = tc1[24] - tc1[8]
let window_rhigh = tc1[40] - tc1[8]
echo "tc1_centre_ppm = $&centre"
echo "tc2_centre_ppm = $&curvature"
echo "tc1_step_ppm = $&step"
echo "tc1_min_ppm = $&lowest"
echo "tc1_max_ppm = $&highest"
echo "tc1_window_w01_ppm = $&window_rsil"
echo "tc1_window_w10_ppm = $&window_rhigh"
echo "tc1_overlap_w10_w00_ppm = $&overlap_rhigh"
echo "tc1_overlap_w00_w01_ppm = $&overlap_rsil"

* split die
* The kit's corners move rsh_rsil and rsh_rhigh together. A die with rsil
* 14 % high and rhigh 25 % low of typical is set here by hand, and reset
* rebuilds the circuit with the new sheets, which drops every alter. It is
* read at TCR 00, TC 0 and at the most rhigh-heavy code, TCR 10, TC +7.
alterparam rsh_rsil = 7.98
alterparam rsh_rhigh = 1020
reset
setplot const
let rsplit = vector(6) * 0
let slot = 0
foreach heavy 0 1
 alter vbr1 dc = $heavy * $vdds
 alter vb0 dc = $heavy * $vdds
 alter vb1 dc = $heavy * $vdds
 alter vb2 dc = $heavy * $vdds
 foreach celsius -40 27 85
  option temp=$celsius
  op
  let const.rsplit[const.slot] = 0.3 / -i(vtop) / 1000
  let const.slot = const.slot + 1
  destroy all
 end
end
let up = rsplit[0] / rsplit[1] - 1
let down = rsplit[2] / rsplit[1] - 1
let splittc = 1e6 * (up * hot ^ 2 - down * cold ^ 2) / (cold * hot * (hot - cold))
let splitr = rsplit[1]
echo "r_split_kohm = $&splitr"
echo "tc1_split_ppm = $&splittc"
let up = rsplit[3] / rsplit[4] - 1
let down = rsplit[5] / rsplit[4] - 1
let splittc = 1e6 * (up * hot ^ 2 - down * cold ^ 2) / (cold * hot * (hot - cold))
let splitr = rsplit[4]
echo "r_split_w10_c_7_kohm = $&splitr"
echo "tc1_split_w10_c_7_ppm = $&splittc"
.endc
.end
