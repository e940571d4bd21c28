Op-amp open loop, offset, input range and output swing

* SUPPLIES AND BIAS
* The bias block feeds every copy, so ibias follows VCM over the resistor corner as it
* does in the loop. Its own supply keeps its current out of current_ua.
vddo vddo 0 {vdd}
vddf vddf 0 {vdd}
vdds vdds 0 {vdd}
vddb vddb 0 {vdd}
vpd pd 0 0
xbias ibspare ibo ibf ibs ibspare vcm pd vddb 0 bias
xmspare ibspare ibspare 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ the two spare outputs

* OPEN LOOP IN THE FILTER LOAD
* The inverting input is driven through 1 F while 1 G closes the loop at DC, so the
* output sits at vcm and the AC response is open loop. C2 returns to a replica of the
* inverting input node instead of the driven one, so the output sees its filter load.
xopen vcm inno outo ibo pd vddo 0 opamp
rdco outo inno 1g
cdco inno stimo 1
vstimo stimo 0 dc 0 ac 1
xc2a replica outo sky130_fd_pr__cap_mim_m3_1 w=18.72 l=18.72
xc2b replica outo sky130_fd_pr__cap_mim_m3_1 w=18.72 l=18.72
xc2c replica outo sky130_fd_pr__cap_mim_m3_1 w=18.72 l=18.72
xc2d replica outo sky130_fd_pr__cap_mim_m3_1 w=18.72 l=18.72
xcrep replica 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ inn gates, main pump drain and wire, 0.15 pF
rrep replica vcm 1g
xr4o outo ctlo 0 sky130_fd_pr__res_high_po w=1 l=14.3
xc4o ctlo 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcvo ctlo 0 sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1 $ varactor stand-in, 0.3 pF

* UNITY FOLLOWER AT VCM
xfollow vcm outf outf ibf pd vddf 0 opamp
xr4f outf ctlf 0 sky130_fd_pr__res_high_po w=1 l=14.3
xc4f ctlf 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcvf ctlf 0 sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

* SWEEP COPY
* The DC loop closes through a level shift of vshift, so the output settles at
* vins - vshift. Moving vins with vshift sweeps the input common mode at a fixed
* output, and moving vshift alone sweeps the output.
vins ins 0 {vdd/2}
xsweep ins inns outs ibs pd vdds 0 opamp
eshift shifted 0 outs 0 1
vshift back shifted 0
rdcs back inns 1g
cdcs inns stims 1
vstims stims 0 dc 0 ac 1
xr4s outs ctls 0 sky130_fd_pr__res_high_po w=1 l=14.3
xc4s ctls 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

.control
set units=degrees
setplot const
let mid = 0
let floor = 60

* OPERATING POINT
op
let const.mid = v(vcm)
let offset_mv = 1000 * abs(v(outf) - v(vcm))
let current_ua = -1e6 * i(vddf)
echo "offset_mv = $&offset_mv"
echo "current_ua = $&current_ua"

* OPEN LOOP
ac dec 40 1 20g
let gain = -v(outo) / v(inno)
let gdb = db(gain)
let gph = cph(gain)
let megahertz = frequency / 1e6
let margin = 180 + gph
let headroom = -gdb
meas ac gain_db find gdb at=10
meas ac gbw_mhz find megahertz when gdb=0
meas ac phase_margin_deg find margin when gdb=0
meas ac gain_margin_db find headroom when gph=-180

* INPUT RANGE AND SWING
* Each point is an op point and one AC frequency. A range ends at the last point
* whose gain still reaches 60 dB. A 6 dB criterion would end the input range where
* one of the two pairs turns off, which halves the gain by design. The sweeps stop
* 50 mV short of each rail.
setplot const
let icmr_low_v = mid
let icmr_high_v = mid
let swing_low_v = mid
let swing_high_v = mid
let step = 0.025

let level = mid
let going = 1
while going > 0
  let const.level = const.level - step
  alter vins dc = const.level
  alter vshift dc = const.level - const.mid
  ac lin 1 10 10
  let g = db(v(outs) / v(inns))
  if g >= const.floor
    let const.icmr_low_v = const.level
  else
    let const.going = 0
  end
  if const.level - const.step < 0.049
    let const.going = 0
  end
  destroy all
end

setplot const
let level = mid
let going = 1
while going > 0
  let const.level = const.level + step
  alter vins dc = const.level
  alter vshift dc = const.level - const.mid
  ac lin 1 10 10
  let g = db(v(outs) / v(inns))
  if g >= const.floor
    let const.icmr_high_v = const.level
  else
    let const.going = 0
  end
  if const.level + const.step > 2 * const.mid - 0.049
    let const.going = 0
  end
  destroy all
end

alter vins dc = mid
setplot const
let level = mid
let going = 1
while going > 0
  let const.level = const.level - step
  alter vshift dc = const.mid - const.level
  ac lin 1 10 10
  let g = db(v(outs) / v(inns))
  if g >= const.floor
    let const.swing_low_v = const.level
  else
    let const.going = 0
  end
  if const.level - const.step < 0.049
    let const.going = 0
  end
  destroy all
end

setplot const
let level = mid
let going = 1
while going > 0
  let const.level = const.level + step
  alter vshift dc = const.mid - const.level
  ac lin 1 10 10
  let g = db(v(outs) / v(inns))
  if g >= const.floor
    let const.swing_high_v = const.level
  else
    let const.going = 0
  end
  if const.level + const.step > 2 * const.mid - 0.049
    let const.going = 0
  end
  destroy all
end

setplot const
echo "icmr_low_v = $&icmr_low_v"
echo "icmr_high_v = $&icmr_high_v"
echo "swing_low_v = $&swing_low_v"
echo "swing_high_v = $&swing_high_v"
.endc

.end
