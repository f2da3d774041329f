lim_loop: the limiter's clamp loop on the rail: return ratio and phase margin at its DC points
* ---------------------------------------------------------------------------
* lim_loop.sp  clamp loop phase margin, shunt currents 10 uA to 1 mA
* ---------------------------------------------------------------------------
* The limiter is a one-port on the rail, so the loop is closed through the rest of the rail. The return
* ratio at a DC point is T(f) = Ylim(f) x Zrest(f): Ylim is the limiter's small-signal admittance (XDUT, its rail
* held by VA at the DC point, AC 1 V), Zrest the impedance of everything else on the rail at the same DC level
* (the bank, the power-good detector, the rail's wiring and the rectifier's output), driven by IR (AC 1 A).
* The rectifier is represented by its output resistance RRECT to an AC ground at the same DC level. Its value
* is measured: rect5 (+5 dBm, output held at 1.15 and 1.20 V) gives 4.5 kohm fast_hot, 9.4 kohm typ and
* 18.5 kohm slow_cold; weaker fields give more (60-100 kohm near -15 dBm). The loop is run at 4 kohm and at
* 100 kohm, which bracket them, and the worse margin is kept.
* DC points: the rail where the limiter sinks 10, 30, 100, 300 and 1000 uA (rising DC sweep of VA).
* pm_deg: the lowest of 180 + phase(T) at every frequency where |T| crosses 1, over both resistances and
* the five points. A point whose |T| never reaches 1 has no crossover and gives no margin; if no point has
* one, pm_deg is not printed and the row fails.

* ---------------------------------------------------------------- limiter alone
XDUT va 0 tapa tapb fk_limiter
VA va 0 dc {vpt} ac 1

* ---------------------------------------------------------------- the rest of the rail
XBANK vr 0 fk_bank
XPG vr 0 pgr fk_pgood
XCW vr 0 cparasitic c=20f
RRECT vr vrs {rrect}
VRS vrs 0 dc {vpt}
IR 0 vr dc 0 ac 1

* rshunt: without it the operating point solved from a fresh start settled, in some runs, on a false
* solution of the limiter's high-impedance nodes (detected by the current check below); 1e12 ohm a node adds pA
.option rshunt=1e12
* itl1: with the default 100 iterations some slow_cold samples fell back on the transient op, whose rail ramp
* charges the tail's node B through CB and gave a false point (doc/notes/limiter-comparator.md, section 3).
.option itl1=1000
* No .nodeset for the detector: with one (PG high, X low) the operating point at the 1 mA point of typ settled with
* the limiter sinking 1.19 mA, not 1 mA (a second solution of the comparator's high-impedance nodes, which the
* current check below catches). The detector's state changes its
* small-signal load on the rail by its bias current alone (tens of nA against the bank's 200 pF).
.param vpt=1.0 rrect=4k
.control
set pmmin = 1000
set ncross = 0
set nbad = 0
foreach rr 4e3 100e3
  foreach it 10e-6 30e-6 100e-6 300e-6 1000e-6
    * each point from a fresh start, reached by a DC sweep: an operating point solved from a distant one
    * can settle on a false solution of the high-impedance nodes, so the shunt current is checked too: the false
    * solutions seen were 19-57 % off, the pA nodes leave a true point a few % off (section 3 of the same note)
    alterparam rrect = $rr
    reset
    dc VA 0.6 1.4 1m
    let ilim = -i(VA)
    meas dc vp find v(va) when ilim=$it
    set vdc = "$&vp"
    alterparam vpt = $vdc
    reset
    dc VA 0.6 $vdc 0.5m
    op
    let ishunt = -i(VA)
    let err = abs(ishunt/$it - 1)
    set ish = "$&ishunt"
    if err > 0.1
      echo "lim_loop: the operating point at $vdc V sinks $ish A, not $it A"
      set nbad = 1
    end
    ac dec 40 1e3 1e10
    let t = -i(VA)*v(vr)
    let tm = mag(t)
    let tp = cph(t)*180/pi
    let n = length(tm)
    let k = 1
    let pmp = 1000
    let nc = 0
    let fc = 0
    while k < n
      let a = tm[k-1]
      let b = tm[k]
      if (a ge 1 and b lt 1) or (a lt 1 and b ge 1)
        let fr = log(a)/(log(a) - log(b))
        let pm = 180 + tp[k-1] + fr*(tp[k] - tp[k-1])
        if pm < pmp
          let pmp = pm
          let fc = frequency[k-1]
        end
        let nc = nc + 1
      end
      let k = k + 1
    end
    let t0 = tm[0]
    echo "rrect $rr ishunt $ish vout $vdc t_lowf $&t0 crossings $&nc pm $&pmp fc $&fc"
    if nc > 0
      set ncross = 1
      if pmp < $pmmin
        set pmmin = "$&pmp"
      end
    end
  end
end
if $ncross > 0 and $nbad = 0
  echo "pm_deg = $pmmin"
end
.endc
.end
