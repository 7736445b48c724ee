multiplier switch drops at code 7
* The multiplier alone, its lines from ideal sources (on at VOUT, native lines off at -0.25 V,
* PMOS lines off at VOUT), the carrier through 50 ohm, 20 pF and an ideal load. Each range runs
* until the RF rail's fundamental is within 0.5 % of the row's peak, and the drop of every
* conducting switch is its peak over the last microsecond.

* carrier and its fundamental at the RF rail
VCARRIER SOURCE 0 SIN(0 0.2 10MEG)
RSOURCE SOURCE RF 50
BSINE RFSIN 0 V = V(RF) * sin(2 * pi * 10MEG * time)
BCOSINE RFCOS 0 V = V(RF) * cos(2 * pi * 10MEG * time)

* lines at code 7, HIGH selecting the range
VHIGH HIGH 0 0
BB0 B0 0 V = V(VOUT)
BB1 B1 0 V = V(VOUT)
BB2 B2 0 V = V(VOUT)
VBN0 BN0 0 0
VBN1 BN1 0 0
VBN2 BN2 0 0
BR R 0 V = V(HIGH) * V(VOUT) - (1 - V(HIGH)) * 0.25
BRN RN 0 V = (1 - V(HIGH)) * V(VOUT) - V(HIGH) * 0.25
BRNP RNP 0 V = (1 - V(HIGH)) * V(VOUT)

* multiplier and its load
XM RF VOUT 0 N1 N2 N3 B0 B1 B2 BN0 BN1 BN2 R RN RNP multiplier
XCOUT VOUT 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
ILOAD VOUT 0 1u
.ic v(vout)=0.74 v(n1)=0.185 v(n2)=0.37 v(n3)=0.555

.control
set noaskquit
set tstop = 60u
set t1 = 59u

foreach high 0 1
  * Set the range's load and carrier
  alter VHIGH dc = $high
  if $high < 0.5
    alter ILOAD dc = 1e-06
    set vpk = 0.2
    set range = low
  else
    alter ILOAD dc = 1e-05
    set vpk = 0.3
    set range = high
  end
  echo "$range range, peak $vpk V"

  * Find the source amplitude on a short run, then correct it on settled runs
  let amp = $vpk * 1.28
  alter @VCARRIER[sin] = [ 0 $&amp 10MEG ]
  tran 1n 3u 0 1n
  meas tran ps integ v(rfsin) from=1u to=3u
  meas tran pc integ v(rfcos) from=1u to=3u
  let amp = amp * $vpk / (sqrt(ps^2 + pc^2) / 1u)
  let error = 1
  repeat 4
    alter @VCARRIER[sin] = [ 0 $&amp 10MEG ]
    tran 1n $tstop 0 1n
    meas tran ps integ v(rfsin) from=$t1 to=$tstop
    meas tran pc integ v(rfcos) from=$t1 to=$tstop
    let error = sqrt(ps^2 + pc^2) * 2 / 1u / $vpk - 1
    if abs(error) < 0.005
      break
    end
    let amp = amp / (1 + error)
  end
  if abs(error) >= 0.005
    echo "switch_drop: error: the RF rail stayed $&error off its peak in the $range range"
    quit 1
  end
  meas tran settled avg v(vout) from=$t1 to=$tstop
  echo "vout_$range = $&settled"

  * Take the peak drop of the conducting switches over the last microsecond
  let window = time ge $t1
  let trim = 0
  let bank = 0
  foreach node xm.d1g0 xm.d1g1 xm.d1g2
    let trim = max(trim, vecmax(abs(v($node)) * window) * 1e3)
  end
  foreach node xm.d2g0 xm.d2g1 xm.d2g2 xm.d3g0 xm.d3g1 xm.d3g2
    let trim = max(trim, vecmax(abs(v($node) - v(n1)) * window) * 1e3)
  end
  foreach node xm.d4g0 xm.d4g1 xm.d4g2 xm.d5g0 xm.d5g1 xm.d5g2
    let trim = max(trim, vecmax(abs(v($node) - v(n2)) * window) * 1e3)
  end
  foreach node xm.d6g0 xm.d6g1 xm.d6g2 xm.d7g0 xm.d7g1 xm.d7g2
    let trim = max(trim, vecmax(abs(v($node) - v(n3)) * window) * 1e3)
  end
  foreach node xm.d8g0 xm.d8g1 xm.d8g2
    let trim = max(trim, vecmax(abs(v($node) - v(vout)) * window) * 1e3)
  end

  * Take the bank's switches in the high range only, since they carry nothing in the low one
  if $high < 0.5
    echo "trim_drop_mv = $&trim"
  else
    echo "trim_drop_high_mv = $&trim"
    let bank = max(bank, vecmax(abs(v(xm.d1r)) * window) * 1e3)
    let bank = max(bank, vecmax(abs(v(xm.d2r) - v(n1)) * window) * 1e3)
    let bank = max(bank, vecmax(abs(v(xm.d3r) - v(n1)) * window) * 1e3)
    let bank = max(bank, vecmax(abs(v(xm.d4r) - v(n2)) * window) * 1e3)
    let bank = max(bank, vecmax(abs(v(xm.d5r) - v(n2)) * window) * 1e3)
    let bank = max(bank, vecmax(abs(v(xm.d6r) - v(n3)) * window) * 1e3)
    let bank = max(bank, vecmax(abs(v(xm.d7r) - v(n3)) * window) * 1e3)
    let bank = max(bank, vecmax(abs(v(xm.d8r) - v(vout)) * window) * 1e3)
    echo "bank_drop_mv = $&bank"
  end
end
.endc
.end
