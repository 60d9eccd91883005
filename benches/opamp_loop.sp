ola_opamp loop gain in place, integrator 3 and output integrator loads
xdut inp inn outp outn vcm ibias vdd 0 ola_opamp

* integrator 3 (three 26.92 um units, 109 Ohm lead) first, then the output
* integrator 5 (three 20.47 um units, 189 Ohm lead) with the filter's load
.param cint=4.40p rlead=109 rext=1e12 cext=1e-18

* supplies and references
vsup vdd 0 {vdd}
ib ibias 0 25u
vref vcm 0 dc {0.36*vdd} ac 0
vgnd vg 0 dc {0.36*vdd}

* loop break at each output
vbp lp outp dc 0 ac 0
vbn ln outn dc 0 ac 0
ibp 0 lp dc 0 ac 0
ibn 0 ln dc 0 ac 0

* summing nodes, crossed feedback
vsp sp 0 dc {0.36*vdd} ac 0
vsn sn 0 dc {0.36*vdd} ac 0
rinp sp inp 8k
rsump inp vg 8k
rinn sn inn 8k
rsumn inn vg 8k
rlp lp fp {rlead}
cip fp inn {cint}
rln ln fn {rlead}
cin fn inp {cint}

* The integrator has no DC feedback of its own, so these inductors close the loop
* for the operating point only. They are open from a few Hz up.
ldcp lp inn 1e9
ldcn ln inp 1e9

* output loads per side
ro1p lp vg 8k
ro2p lp vg 8k
rtp lp tp 5k
ctp tp 0 10p
cwp lp 0 50f
rxp lp vg {rext}
cxp lp 0 {cext}
ro1n ln vg 8k
ro2n ln vg 8k
rtn ln tn 5k
ctn tn 0 10p
cwn ln 0 50f
rxn ln vg {rext}
cxn ln 0 {cext}

.control
set noaskquit

* idle current after a short settle
tran 1n 300n
meas tran iavg avg i(vsup) from=250n to=300n
let idd = -iavg*1000
set idd_ma = "$&idd"

set worst_pm = 360
set worst_gbw = 1e6
set worst_cmpm = 360
foreach case 0 1
  set tag = heavy
  if $case = 1
    set tag = light
    alterparam cint=2.55p
    alterparam rlead=189
    alterparam rext=10k
    alterparam cext=1p
    reset
  end
  op

  * gain in place, driven from the input resistors
  alter vsp acmag = 0.5
  alter vsn acmag = -0.5
  ac lin 1 10 10
  let gain = (v(outp)-v(outn))/(v(inp)-v(inn))
  let gain_db = db(gain)
  set gain_db = "$&gain_db"
  alter vsp acmag = 0
  alter vsn acmag = 0

  * differential voltage injection
  alter vbp acmag = 0.5
  alter vbn acmag = -0.5
  ac dec 50 10 10g
  set pv = $curplot
  let tv = -(v(outp)-v(outn))/(v(lp)-v(ln))
  alter vbp acmag = 0
  alter vbn acmag = 0

  * differential current injection, then Middlebrook's combination
  alter ibp acmag = 0.5
  alter ibn acmag = -0.5
  ac dec 50 10 10g
  let iout = i(vbn)-i(vbp)
  let ti = -iout/(iout+1)
  let t = ({$pv}.tv*ti-1)/({$pv}.tv+ti+2)
  let tdb = db(t)
  let tph = cph(t)*180/pi
  meas ac gbw when tdb=0 fall=last
  meas ac phase find tph at=gbw
  let pm = 180 + phase
  while pm > 180
    let pm = pm - 360
  end
  while pm < -180
    let pm = pm + 360
  end
  let gbw_mhz = gbw/1e6
  set pm = "$&pm"
  set gbw_mhz = "$&gbw_mhz"
  alter ibp acmag = 0
  alter ibn acmag = 0

  * The CMFB loop closes inside the op-amp, so it is driven from the vcm pin and
  * T = H/(1-H) is taken from the output common mode. This reads a few degrees
  * above a true break at the CMFB input.
  alter vref acmag = 1
  ac dec 50 10 10g
  let h = (v(outp)+v(outn))/2/v(vcm)
  let tcm = h/(1-h)
  let tcmdb = db(tcm)
  let tcmph = cph(tcm)*180/pi
  meas ac cmgbw when tcmdb=0 fall=last
  meas ac cmphase find tcmph at=cmgbw
  let cmpm = 180 + cmphase
  while cmpm > 180
    let cmpm = cmpm - 360
  end
  while cmpm < -180
    let cmpm = cmpm + 360
  end
  let cmgbw_mhz = cmgbw/1e6
  set cmpm = "$&cmpm"
  set cmgbw_mhz = "$&cmgbw_mhz"
  alter vref acmag = 0

  echo "dc_gain_{$tag}_db = $gain_db"
  echo "gbw_{$tag}_mhz = $gbw_mhz"
  echo "pm_{$tag}_deg = $pm"
  echo "cm_gbw_{$tag}_mhz = $cmgbw_mhz"
  echo "cm_pm_{$tag}_deg = $cmpm"
  if $case = 0
    set dc_gain_db = $gain_db
  end
  if $pm < $worst_pm
    set worst_pm = $pm
  end
  if $gbw_mhz < $worst_gbw
    set worst_gbw = $gbw_mhz
  end
  if $cmpm < $worst_cmpm
    set worst_cmpm = $cmpm
  end
end

echo "dc_gain_db = $dc_gain_db"
echo "gbw_mhz = $worst_gbw"
echo "pm_deg = $worst_pm"
echo "cm_pm_deg = $worst_cmpm"
echo "idd_ma = $idd_ma"
.endc
.end
