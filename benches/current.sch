v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Current bench: mean VDD current of quelt_vco in steady oscillation at codes 0 and 7, on the tank inductor model, IBD fed by a PMOS mirror on VCC} -400 -460 0 0 0.4 0.4 {}
C {quelt_vco.sym} 200 0 0 0 {name=xdut}
C {lab_pin.sym} 60 -140 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 60 -100 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 60 -60 0 0 {name=l3 lab=B0}
C {lab_pin.sym} 60 -20 0 0 {name=l4 lab=B1}
C {lab_pin.sym} 60 20 0 0 {name=l5 lab=B2}
C {lab_pin.sym} 60 60 0 0 {name=l6 lab=VTUNE}
C {lab_pin.sym} 60 100 0 0 {name=l7 lab=VCC}
C {lab_pin.sym} 60 140 0 0 {name=l8 lab=IBD}
C {lab_pin.sym} 340 -140 0 1 {name=l9 lab=LP}
C {lab_pin.sym} 340 -100 0 1 {name=l10 lab=LN}
C {lab_pin.sym} 340 -60 0 1 {name=l11 lab=LCT}
C {lab_pin.sym} 340 -20 0 1 {name=l12 lab=OUTP}
C {lab_pin.sym} 340 20 0 1 {name=l13 lab=OUTN}
C {lab_pin.sym} 340 100 0 1 {name=l14 lab=0}
C {tank_inductor.sym} 600 -100 0 0 {name=xinductor}
C {lab_pin.sym} 520 -120 0 0 {name=l15 lab=LP}
C {lab_pin.sym} 520 -80 0 0 {name=l16 lab=LN}
C {lab_pin.sym} 680 -100 0 1 {name=l17 lab=LCT}
C {vsource.sym} -500 0 0 0 {name=VDD value="DC \{vdd\}"}
C {lab_pin.sym} -500 -30 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} -500 30 0 0 {name=l19 lab=0}
C {vsource.sym} -400 0 0 0 {name=VCC value="DC \{vcc\}"}
C {lab_pin.sym} -400 -30 0 0 {name=l20 lab=VCC}
C {lab_pin.sym} -400 30 0 0 {name=l21 lab=0}
C {isource.sym} -300 0 0 0 {name=IIBIAS value=100u}
C {lab_pin.sym} -300 -30 0 0 {name=l22 lab=IBIAS}
C {lab_pin.sym} -300 30 0 0 {name=l23 lab=0}
C {ibd_mirror.sym} -500 -280 0 0 {name=xmirror}
C {lab_pin.sym} -580 -280 0 0 {name=l24 lab=VCC}
C {lab_pin.sym} -420 -280 0 1 {name=l25 lab=FEED}
C {vsource.sym} -200 0 0 0 {name=VIBD value=0}
C {lab_pin.sym} -200 -30 0 0 {name=l50 lab=FEED}
C {lab_pin.sym} -200 30 0 0 {name=l51 lab=IBD}
C {vsource.sym} -500 200 0 0 {name=VB0 value="DC \{bit0 * vdd\}"}
C {lab_pin.sym} -500 170 0 0 {name=l26 lab=B0}
C {lab_pin.sym} -500 230 0 0 {name=l27 lab=0}
C {vsource.sym} -400 200 0 0 {name=VB1 value="DC \{bit1 * vdd\}"}
C {lab_pin.sym} -400 170 0 0 {name=l28 lab=B1}
C {lab_pin.sym} -400 230 0 0 {name=l29 lab=0}
C {vsource.sym} -300 200 0 0 {name=VB2 value="DC \{bit2 * vdd\}"}
C {lab_pin.sym} -300 170 0 0 {name=l30 lab=B2}
C {lab_pin.sym} -300 230 0 0 {name=l31 lab=0}
C {vsource.sym} -200 200 0 0 {name=VVTUNE value="DC \{0.15 + high * (vdd - 0.3)\}"}
C {lab_pin.sym} -200 170 0 0 {name=l32 lab=VTUNE}
C {lab_pin.sym} -200 230 0 0 {name=l33 lab=0}
C {res.sym} 200 300 0 0 {name=RL value=100 m=1}
C {lab_pin.sym} 200 270 0 0 {name=l34 lab=OUTP}
C {lab_pin.sym} 200 330 0 0 {name=l35 lab=OUTN}
C {capa.sym} 300 300 0 0 {name=CLP value=50f m=1}
C {lab_pin.sym} 300 270 0 0 {name=l36 lab=OUTP}
C {lab_pin.sym} 300 330 0 0 {name=l37 lab=0}
C {capa.sym} 400 300 0 0 {name=CLN value=50f m=1}
C {lab_pin.sym} 400 270 0 0 {name=l38 lab=OUTN}
C {lab_pin.sym} 400 330 0 0 {name=l39 lab=0}
C {code_shown.sym} 800 -400 0 0 {name=control only_toplevel=true value="
.include $ROOT/benches/models/tank_inductor.spice
.include $ROOT/benches/models/ibd_mirror.spice
.param bit0=0 bit1=0 bit2=0 high=1 kick=0.45 vtank=0.47
.ic v(lp)=\{vtank + kick\} v(ln)=\{vtank - kick\}
.control
* Hold ngspice to one thread, because the runs share the cores
set num_threads=1
set noaskquit
echo \\"current: codes 0 and 7 kicked by .ic, mean VDD current over 30 periods from 14 ns\\"
set measured = 0
set failed = 0
let count = 0
foreach code 0 7

* Set the code, its VTUNE end and its kick
  if $code = 0
    alterparam bit0 = 0
    alterparam bit1 = 0
    alterparam bit2 = 0
    alterparam high = 1
    alterparam kick = 0.45
  else
    alterparam bit0 = 1
    alterparam bit1 = 1
    alterparam bit2 = 1
    alterparam high = 0
    alterparam kick = 0.35
  end
  reset
  tran 2p 18.5n 0 2p

* Measure whole periods, because a window of another length leaves part of a period's supply ripple in its mean
  let across = v(lp) - v(ln)
  meas tran window_start when across=0 rise=1 from=14n
  meas tran fifth_rise when across=0 rise=6 from=14n
  meas tran last_fifth when across=0 rise=26 from=14n
  meas tran window_end when across=0 rise=31 from=14n
  meas tran early_start when across=0 rise=1 from=10n
  meas tran early_end when across=0 rise=31 from=10n
  meas tran supply avg i(vdd) from=$&window_start to=$&window_end
  meas tran before avg i(vdd) from=$&early_start to=$&early_end
  meas tran tap avg v(lct) from=$&window_start to=$&window_end
  meas tran ibd_level avg v(ibd) from=$&window_start to=$&window_end
  meas tran ibd_feed avg i(vibd) from=$&window_start to=$&window_end
  meas tran high_first max across from=$&window_start to=$&fifth_rise
  meas tran low_first min across from=$&window_start to=$&fifth_rise
  meas tran high_last max across from=$&last_fifth to=$&window_end
  meas tran low_last min across from=$&last_fifth to=$&window_end

* Count this code only if every measure exists, because ngspice goes on after an error and leaves a failed let undefined
  let current = -supply * 1e3
  let drift = abs(supply / before - 1)
  let swing_first = high_first - low_first
  let swing_last = high_last - low_last
  let finish = time[length(time) - 1] * 1e9
  let count = $measured + 1 + 0 * (current + drift + tap + swing_first + swing_last + finish + window_end + early_end + ibd_level + ibd_feed)
  if count > $measured
    let feed = ibd_feed * 1e6
    echo \\"current: code $code: idd $&current mA, tap $&tap V, swing $&swing_first to $&swing_last Vpp, drift $&drift, IBD $&feed uA at $&ibd_level V\\"

* Fail a transient that stopped early, because a measure past its end reads what there is or zero
    if finish < 18.499
      echo \\"current: ERROR code $code stopped at $&finish ns\\"
      set failed = 1
    end

* Take a code only in steady oscillation, because a dead or still-growing tank draws another current
    if swing_last < 0.6
      echo \\"current: ERROR code $code does not oscillate: swing $&swing_last Vpp under 0.6 Vpp\\"
      set failed = 1
    end
    if swing_last < 0.95 * swing_first
      echo \\"current: ERROR code $code decays: swing $&swing_first to $&swing_last Vpp\\"
      set failed = 1
    end
    if drift > 0.005
      echo \\"current: ERROR code $code still drifts: $&drift between the 30 periods from 10 ns and those from 14 ns\\"
      set failed = 1
    end

* Keep the larger current
    if $measured = 0
      set idd_text = \\"$&current\\"
    else
      if current > $idd_text
        set idd_text = \\"$&current\\"
      end
    end
    set measured = \\"$&count\\"
  end
end

* Print the figure only when both codes were measured in steady oscillation
if $measured = 2
  if $failed = 0
    echo \\"idd_ma = $idd_text\\"
  else
    echo \\"current: ERROR a code is not in steady oscillation\\"
  end
else
  echo \\"current: ERROR $measured of 2 codes measured\\"
end
.endc
"}
