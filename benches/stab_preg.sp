* stab_preg: loop gain of the pixel-supply regulator at trim codes 0 and 15
.param code=0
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

* TRIM CODE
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

* LOOP BROKEN AT FB
* Tian's probe: vprobe in series from the divider's tap select to the amplifier input, iprobe into the divider side.
xamp vref fbamp vddp nb pb vdd 0 preg_amp
xdivider vddp fbdiv t0 t0b t1 t1b t2 t2b t3 t3b vdd 0 preg_divider
vprobe fbdiv fbamp dc 0 ac 1
iprobe 0 fbdiv dc 0 ac 0

* PIXEL LOAD
* Nine pixels (the eighth row selected is left off, the reference pixel on REFL),
* the pseudo-resistor bias and the column line, as in the column.
xprb 0 vdd vpr vddp nb pb vdd 0 prbias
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

* CLOSED REGULATOR
* The whole block with the same load, to show that the split halves sit at its operating point.
xreg vref t0 t0b t1 t1b t2 t2b t3 t3b vddpref nb pb vdd 0 preg
xprbref 0 vdd vprref vddpref nb pb vdd 0 prbias
xlineref colref reflref 0 nb vdd 0 colline
xpixref0 0 0 0 vdd 0 vdd vdd 0 vprref pba colref vddpref vdd 0 pixel
xpixref1 0 0 0 vdd 0 vdd vdd 0 vprref pba colref vddpref vdd 0 pixel
xpixref2 0 0 0 vdd 0 vdd vdd 0 vprref pba colref vddpref vdd 0 pixel
xpixref3 0 0 0 vdd 0 vdd vdd 0 vprref pba colref vddpref vdd 0 pixel
xpixref4 0 0 0 vdd 0 vdd vdd 0 vprref pba colref vddpref vdd 0 pixel
xpixref5 0 0 0 vdd 0 vdd vdd 0 vprref pba colref vddpref vdd 0 pixel
xpixref6 0 0 0 vdd 0 vdd vdd 0 vprref pba colref vddpref vdd 0 pixel
xpixref7 0 0 0 vdd 0 vdd vdd 0 vprref pba colref vddpref vdd 0 pixel
xprefref 0 0 0 vdd vdd 0 vdd vdd vprref pba reflref vddpref vdd 0 pixel

.control
foreach trim 0 15
  alterparam code = $trim
  reset
  op
  set oppl = $curplot
  let offset = 1000*(v(vddp) - v(vddpref))
  alter vprobe acmag=1
  alter iprobe acmag=0
  ac dec 40 10 100meg
  set first = $curplot
  let vfirst = v(fbdiv)
  let ifirst = i(vprobe)
  alter vprobe acmag=0
  alter iprobe acmag=1
  ac dec 40 10 100meg
  let vsecond = v(fbdiv)
  let isecond = i(vprobe)
  let loop = -1/(1-1/(2*({$first}.ifirst*vsecond - {$first}.vfirst*isecond) + {$first}.vfirst + isecond))
  let loopmag = mag(loop)
  let loopphase = cph(loop)*180/pi
  let ugf = -1
  meas ac ugf when loopmag=1 fall=1
  if ugf > 0
    meas ac phase_ugf find loopphase at=ugf
    let pm = 180 + phase_ugf
    let gain_db = db(loopmag[0])
    let ugf_khz = ugf/1000
    echo "code = $trim"
    echo "pm_deg = $&pm"
    echo "loop_gain_db = $&gain_db"
    echo "ugf_khz = $&ugf_khz"
    let offset_mv = {$oppl}.offset
    echo "op_offset_mv = $&offset_mv"
  else
    echo "stab_preg: no unity-gain crossing at code $trim"
  end
  destroy all
end
.endc

.end
