stability: loop gain of each cascode's drain_hold, broken at its sense input
.include $ROOT/cells/source_array.spice
.include $ROOT/cells/unit_array.spice
.include $ROOT/cells/bias_mirror.spice

* supplies
vdda vdda 0 {vdd}
vddh vddh 0 {vddh}

* bias and sources
* FSTRIM sits at code 16 and every trim at code 8.
iref vdda iref 10u
rref vdda iref 100meg
vfs4 fs4 0 {vdd}
vlo lo 0 0
vt8 t8 0 {vdd}
xbias iref fs4 lo lo lo lo lo vbn vcn iba ibr ibd vdda 0 bias_mirror
xvl ibd ibd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drivers' low level
xsrc vbn vcn lo lo lo t8 lo lo lo t8 lo lo lo t8 lo lo lo t8 lo lo lo t8 lo lo lo t8 lo lo lo t8 lo cm0 cm1 cm2 cm3 cm4 cm5 cm6 cb0 cb1 cb2 cb3 cb4 cb5 cb6 outs dmpb vdda 0 source_array

* segment switches
* Each group has its own output gate GO and dump gate GD, at VDDA (on) or the drivers' low level (off):
* group a is units 0 to 3, group b units 4 to 6, group c the binaries.
vgoa goa 0 0.55
vgda gda 0 {vdd}
vgob gob 0 0.55
vgdb gdb 0 {vdd}
vgoc goc 0 0.55
vgdc gdc 0 {vdd}
xom0 outs goa cm0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdm0 dmpm gda cm0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xom1 outs goa cm1 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdm1 dmpm gda cm1 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xom2 outs goa cm2 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdm2 dmpm gda cm2 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xom3 outs goa cm3 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdm3 dmpm gda cm3 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xom4 outs gob cm4 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdm4 dmpm gdb cm4 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xom5 outs gob cm5 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdm5 dmpm gdb cm5 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xom6 outs gob cm6 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdm6 dmpm gdb cm6 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xob6 outs goc cb6 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdb6 dmpb gdc cb6 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xob5 outs goc cb5 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdb5 dmpb gdc cb5 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xob4 outs goc cb4 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdb4 dmpb gdc cb4 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xob3 outs goc cb3 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdb3 dmpb gdc cb3 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xob2 outs goc cb2 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdb2 dmpb gdc cb2 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xob1 outs goc cb1 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdb1 dmpb gdc cb1 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xob0 outs goc cb0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdb0 dmpb gdc cb0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* runs between blocks, as in steer_dac
cw_outs outs 0 5f
cw_dmpm dmpm 0 5f
cw_dmpb dmpb 0 5f

* output load
* IOUT drives 1 kOhm in parallel with 5 pF to 2.0 V, and each dump return goes to VDUMP through
* 1 kOhm for the closed bypass switch.
vterm term 0 2.0
rout iout term 1k
cout iout term 5p
rdrm drm vddh 1k
rdrb drb vddh 1k

* loop breaks
* A closed loop has a 1 fH inductor and a 0.1 aF coupling capacitor. An open one has 1 GH, which keeps the
* operating point and opens the loop for AC, and 1 F, through which its source drives the amplifier input.
lbreak_outs outs fb_outs 1f
cbreak_outs fb_outs inject_outs 0.1a
vinject_outs inject_outs 0 dc 0 ac 1
lbreak_dmpm dmpm fb_dmpm 1f
cbreak_dmpm fb_dmpm inject_dmpm 0.1a
vinject_dmpm inject_dmpm 0 dc 0 ac 1
lbreak_dmpb dmpb fb_dmpb 1f
cbreak_dmpb fb_dmpb inject_dmpb 0.1a
vinject_dmpb inject_dmpb 0 dc 0 ac 1

* device under test
xdut outs dmpm dmpb iout drm drb fb_outs fb_dmpm fb_dmpb lo iba ibr vdda vddh 0 cascode_bias

.control
set num_threads=1
op
let supply = v(vdda)
set vhi = "$&supply"
set pm = 1000
set gm = 1000

* three codes, each loop opened in turn
* Group a is on at code 1 (units 0 to 3, as at code 512) and every group at code 2 (full scale).
* Margins come from vector arithmetic on the sweep, so no value can be left over from an earlier pass.
* The gain margin is read where the unwrapped phase passes -180 degrees, and a loop whose phase never
* gets there within the sweep reads 1000 dB.
foreach code 0 1 2
  set on_a = 0
  set on_b = 0
  set on_c = 0
  if $code > 0
    set on_a = 1
  end
  if $code > 1
    set on_b = 1
    set on_c = 1
  end
  let output_gate = 0.55 + $on_a*($vhi - 0.55)
  let dump_gate = $vhi + $on_a*(0.55 - $vhi)
  alter vgoa dc = $&output_gate
  alter vgda dc = $&dump_gate
  let output_gate = 0.55 + $on_b*($vhi - 0.55)
  let dump_gate = $vhi + $on_b*(0.55 - $vhi)
  alter vgob dc = $&output_gate
  alter vgdb dc = $&dump_gate
  let output_gate = 0.55 + $on_c*($vhi - 0.55)
  let dump_gate = $vhi + $on_c*(0.55 - $vhi)
  alter vgoc dc = $&output_gate
  alter vgdc dc = $&dump_gate
  foreach side outs dmpm dmpb
    alter lbreak_$side = 1g
    alter cbreak_$side = 1
    op
    let level = v($side)
    set node_v = "$&level"
    ac dec 50 10 10g
    let loop = -v($side)/v(fb_$side)
    let mag = db(loop)
    let phase = 180*cph(loop)/pi
    let below = mag lt 0
    let f_unity = vecmin(real(frequency)*below + 1e20*(1 - below))
    let at_unity = real(frequency) eq f_unity
    let phase_unity = mean(phase*at_unity)*length(phase)
    let margin = 180 + phase_unity
    let crossed = phase le -180
    let gain_margin = vecmin(-mag*crossed + 1000*(1 - crossed))
    let dc_gain = mag[0]
    echo "stability: code $code, $side at $node_v V: gain $&dc_gain dB, unity $&f_unity Hz, phase margin $&margin deg, gain margin $&gain_margin dB"
    if f_unity > 1e19
      echo "stability: code $code, $side never falls below unity gain"
      let margin = -1000
    end
    if margin < $pm
      set pm = "$&margin"
    end
    if gain_margin < $gm
      set gm = "$&gain_margin"
    end
    alter lbreak_$side = 1f
    alter cbreak_$side = 0.1a
  end
end
echo "phase_margin_deg = $pm"
echo "gain_margin_db = $gm"
.endc
.end
