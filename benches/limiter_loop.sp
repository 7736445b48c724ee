Limiter loop gain while limiting

* feed the output as the multiplier does at 1 V input
* The source is the 8 V open-circuit level of four doubler stages at 1 V peak. At the lowest
* resistances it is lowered to keep the current near the 1 mA that the multiplier can give.
* The last two points hold the shunt at about 3 and 5 mA, the crest currents that a stronger
* high range may bring.
Vsrc src 0 8
Rsrc src VOUT 1k

* load the output with 20 pF
XC1 0 VOUT sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC2 0 VOUT sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC3 0 VOUT sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC4 0 VOUT sky130_fd_pr__cap_mim_m3_1 w=50 l=50

xlim VOUT 0 limiter

* break the loop at the shunt gate
* Vinj sits across the cell's gate strap, which it shorts, so it acts as a series source
* between the sense node and the shunt gates. Both injections are zero at DC.
Vinj xlim.gate xlim.sense dc 0 ac 0
Iinj 0 xlim.gate dc 0 ac 0

.control
set noaskquit
set worst = 1000
set unresolved = 0
set point = 0

* sweep the source resistance
* Loop state lives in shell variables, since every analysis opens a new plot.
set rlist = ( 1e3 3e3 1e4 3e4 1e5 3e5 1e6 300 100 )
set vlist = ( 2.6 4.6 8 8 8 8 8 2.65 2.3 )
foreach index 1 2 3 4 5 6 7 8 9
  set rs = $rlist[$index]
  set vs = $vlist[$index]
  alter Rsrc $rs
  alter Vsrc dc = $vs

  * check the operating point
  op
  let vout = v(VOUT)
  let ishunt = -i(Vsrc)
  echo "point $point: rsrc $rs ohm, source $vs V, vout $&vout V, current $&ishunt A"

  * inject a voltage, then a current
  alter Vinj ac = 1
  alter Iinj ac = 0
  ac dec 40 10 10g
  let tv = -v(xlim.sense)/v(xlim.gate)
  set vplot = $curplot
  alter Vinj ac = 0
  alter Iinj ac = 1
  ac dec 40 10 10g
  let iy = i(Vinj)
  let ti = iy/(1 - iy)

  * combine the two by Middlebrook
  let tv = {$vplot}.tv
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let gain = db(loop)
  let phase = 180/pi*cph(loop)
  let gain_low = gain[0]
  let gain_peak = vecmax(gain)
  let gain_top = gain[length(gain) - 1]
  echo "point $point: loop gain $&gain_low dB at 10 Hz, peak $&gain_peak dB, $&gain_top dB at 10 GHz"

  * find the margin at each unity crossing
  * Crossings are found by hand, since a failed measure would void the run.
  let lf = log10(real(frequency))
  let worst_so_far = $worst
  let missing = $unresolved
  let count = 0
  let i = 1
  while i < length(gain)
    let above = gain[i - 1]
    let below = gain[i]
    if above >= 0
      if below < 0
        let share = above/(above - below)
        let fcross = 10^(lf[i - 1] + share*(lf[i] - lf[i - 1]))
        let margin = 180 + phase[i - 1] + share*(phase[i] - phase[i - 1])
        echo "point $point: crossover $&fcross Hz, margin $&margin deg"
        let count = count + 1
        if margin < worst_so_far
          let worst_so_far = margin
        end
      end
    end
    let i = i + 1
  end
  if count = 0
    echo "point $point: no unity crossing from 10 Hz to 10 GHz"
    let missing = missing + 1
  end
  if gain_top >= 0
    echo "point $point: loop gain still above unity at 10 GHz"
    let missing = missing + 1
  end
  set worst = $&worst_so_far
  set unresolved = $&missing
  let next = $point + 1
  set point = $&next
end

* print the worst margin only if every point crossed unity inside the band
* A loop that never reaches unity gets no margin, because its stability is not shown here.
if $unresolved = 0
  echo "phase_margin = $worst"
else
  echo "$unresolved points lack a unity crossing inside the band, so no margin is printed"
end
.endc

.end
