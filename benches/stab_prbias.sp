* stab_prbias: loop gain of the pseudo-resistor bias, with every pixel's pseudo-resistors as load
.param code=0
.param fasten=0
.param bit0={vdd*(floor(code/1)-2*floor(code/2))}
.param bit1={vdd*(floor(code/2)-2*floor(code/4))}
.param bit2={vdd*(floor(code/4)-2*floor(code/8))}
.param bit3={vdd*(floor(code/8)-2*floor(code/16))}

* SUPPLY, REFERENCE AND BIAS
vdd vdd 0 {vdd}
vref0 vr0 0 0.6
rref vr0 vref 1k
ibias vdd ibias 1u
ribias vdd ibias 100meg
xbias ibias nb pb pba vdd 0 bias

* TRIM CODE AND FAST
* Static levels through the output resistance of the kit drivers.
vt0 t0s 0 {bit0}
vt0b t0bs 0 {vdd-bit0}
vt1 t1s 0 {bit1}
vt1b t1bs 0 {vdd-bit1}
vt2 t2s 0 {bit2}
vt2b t2bs 0 {vdd-bit2}
vt3 t3s 0 {bit3}
vt3b t3bs 0 {vdd-bit3}
rt0 t0s t0 1k
rt0b t0bs t0b 1k
rt1 t1s t1 1k
rt1b t1bs t1b 1k
rt2 t2s t2 1k
rt2b t2bs t2b 1k
rt3 t3s t3 1k
rt3b t3bs t3b 1k
vfast fasts 0 {vdd*fasten}
vfastb fastbs 0 {vdd*(1-fasten)}
rfast fasts fast 1k
rfastb fastbs fastb 1k

* PIXEL SUPPLY AND LOOP UNDER TEST
* The loop is broken at the feedback wire xprb.rfb, under 1 Ohm. The floating
* source across it acts as a series voltage source, and the OTA's gate side is
* a high impedance, so T = -v(xprb.b)/v(xprb.bg).
xreg vref t0 t0b t1 t1b t2 t2b t3 t3b vddp nb pb vdd 0 preg
xprb fast fastb vpr vddp nb pb vdd 0 prbias
iinj xprb.b xprb.bg dc 0 ac 1

* PIXEL LOAD
* Eight pixels and the reference pixel on VPR, with the column line, as in the column.
xline col refl 0 nb vdd 0 colline
xpix0 0 0 0 vdd 0 vdd vdd 0 vpr pba col vddp vdd 0 pixel
xpix1 0 0 0 vdd 0 vdd vdd 0 vpr pba col vddp vdd 0 pixel
xpix2 0 0 0 vdd 0 vdd vdd 0 vpr pba col vddp vdd 0 pixel
xpix3 0 0 0 vdd 0 vdd vdd 0 vpr pba col vddp vdd 0 pixel
xpix4 0 0 0 vdd 0 vdd vdd 0 vpr pba col vddp vdd 0 pixel
xpix5 0 0 0 vdd 0 vdd vdd 0 vpr pba col vddp vdd 0 pixel
xpix6 0 0 0 vdd 0 vdd vdd 0 vpr pba col vddp vdd 0 pixel
xpix7 0 0 0 vdd 0 vdd vdd 0 vpr pba col vddp vdd 0 pixel
xpref 0 0 0 vdd vdd 0 vdd vdd vpr pba refl vddp vdd 0 pixel

* CASES
* FAST deasserted, the pixels on the loop through the switch, and FAST asserted,
* when the loop holds VPRL alone while XCB keeps VPR low. The trim codes 0 and
* 15 give the lowest and highest VPRL.
.control
foreach fast 0 1
  foreach trim 0 15
    alterparam fasten = $fast
    alterparam code = $trim
    reset
    op
    set oppl = $curplot
    let level = v(xprb.vprl)
    ac dec 40 10 100meg
    let loop = -v(xprb.b)/v(xprb.bg)
    let loop_db = db(loop)
    let loop_deg = 180*cph(loop)/pi
    let ugf = 0
    meas ac ugf when loop_db=0 fall=1
    echo "case fast $fast code $trim"
    if ugf = 0
      echo "pm_deg = nan"
    else
      meas ac phase_ugf find loop_deg at=ugf
      meas ac dc_db find loop_db at=10
      let pm = phase_ugf + 180
      let ugf_khz = ugf/1000
      echo "pm_deg = $&pm"
      echo "ugf_khz = $&ugf_khz"
      echo "loop_dc_db = $&dc_db"
      let vprl_v = {$oppl}.level
      echo "vprl_v = $&vprl_v"
    end
    destroy all
  end
end
.endc
.end
