v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Drive bench: 10 GHz differential sine through 100 ohm into quelt_vco_drv, 100 ohm and 50 fF a side load, IBD fed by a PMOS mirror on VCC} -400 -420 0 0 0.4 0.4 {}
C {quelt_vco_drv.sym} 200 0 0 0 {name=xdut}
C {lab_pin.sym} 60 -60 0 0 {name=l1 lab=INP}
C {lab_pin.sym} 60 -20 0 0 {name=l2 lab=INN}
C {lab_pin.sym} 340 -60 0 1 {name=l3 lab=OUTP}
C {lab_pin.sym} 340 -20 0 1 {name=l4 lab=OUTN}
C {lab_pin.sym} 60 40 0 0 {name=l5 lab=VCC}
C {lab_pin.sym} 60 80 0 0 {name=l6 lab=IBD}
C {lab_pin.sym} 340 80 0 1 {name=l7 lab=0}
C {vsource.sym} -300 0 0 0 {name=VCC value="DC \{vcc\}"}
C {lab_pin.sym} -300 -30 0 0 {name=l8 lab=VCC}
C {lab_pin.sym} -300 30 0 0 {name=l9 lab=0}
C {ibd_mirror.sym} -400 -180 0 0 {name=xmirror}
C {lab_pin.sym} -480 -180 0 0 {name=l10 lab=VCC}
C {lab_pin.sym} -320 -180 0 1 {name=l11 lab=FEED}
C {vsource.sym} -200 0 0 0 {name=VIBD value=0}
C {lab_pin.sym} -200 -30 0 0 {name=l36 lab=FEED}
C {lab_pin.sym} -200 30 0 0 {name=l37 lab=IBD}
C {vsource.sym} -300 200 0 0 {name=VSP value="DC 0.6 SIN(0.6 \{amplitude / 4\} 10G)"}
C {lab_pin.sym} -300 170 0 0 {name=l12 lab=SP}
C {lab_pin.sym} -300 230 0 0 {name=l13 lab=0}
C {res.sym} -200 200 0 0 {name=RSP value=50 m=1}
C {lab_pin.sym} -200 170 0 0 {name=l14 lab=SP}
C {lab_pin.sym} -200 230 0 0 {name=l15 lab=INP}
C {vsource.sym} -100 200 0 0 {name=VSN value="DC 0.6 SIN(0.6 \{-amplitude / 4\} 10G)"}
C {lab_pin.sym} -100 170 0 0 {name=l16 lab=SN}
C {lab_pin.sym} -100 230 0 0 {name=l17 lab=0}
C {res.sym} 0 200 0 0 {name=RSN value=50 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l18 lab=SN}
C {lab_pin.sym} 0 230 0 0 {name=l19 lab=INN}
C {res.sym} 200 200 0 0 {name=RL value=100 m=1}
C {lab_pin.sym} 200 170 0 0 {name=l20 lab=OUTP}
C {lab_pin.sym} 200 230 0 0 {name=l21 lab=OUTN}
C {capa.sym} 300 200 0 0 {name=CLP value=50f m=1}
C {lab_pin.sym} 300 170 0 0 {name=l22 lab=OUTP}
C {lab_pin.sym} 300 230 0 0 {name=l23 lab=0}
C {capa.sym} 400 200 0 0 {name=CLN value=50f m=1}
C {lab_pin.sym} 400 170 0 0 {name=l24 lab=OUTN}
C {lab_pin.sym} 400 230 0 0 {name=l25 lab=0}
C {code_shown.sym} 600 -300 0 0 {name=control only_toplevel=true value="
.include $ROOT/benches/models/ibd_mirror.spice
.param amplitude=0.6
.control
* Hold ngspice to one thread, because the runs share the cores
set num_threads=1
set noaskquit
echo \\"drive: 0.6 and 2.0 Vpp differential at 10 GHz, 20 periods measured after 8 ns\\"
set measured = 0
foreach amplitude 0.6 2.0
  alterparam amplitude = $amplitude
  reset
  tran 2p 10n 0 2p
  let differential = v(outp) - v(outn)
  let vce_p = v(outn) - v(xdut.tail)
  let vce_n = v(outp) - v(xdut.tail)
  let vbc_p = v(xdut.bp) - v(outn)
  let vbc_n = v(xdut.bn) - v(outp)
  meas tran high max differential from=8n to=10n
  meas tran low min differential from=8n to=10n
  meas tran supply avg i(vcc) from=8n to=10n
  meas tran vce_p_peak max vce_p from=8n to=10n
  meas tran vce_n_peak max vce_n from=8n to=10n
  meas tran vbc_p_peak max vbc_p from=8n to=10n
  meas tran vbc_n_peak max vbc_n from=8n to=10n
  meas tran tail_low min v(xdut.tail) from=8n to=10n
  meas tran ibd_level avg v(ibd) from=8n to=10n
  meas tran ibd_feed avg i(vibd) from=8n to=10n

* Count this amplitude only if every measure exists, because ngspice goes on after an error and leaves a failed let undefined
  let swing = high - low
  let current = -supply * 1e3
  let vce = vce_p_peak
  if vce_n_peak > vce_p_peak
    let vce = vce_n_peak
  end
  let vbc = vbc_p_peak
  if vbc_n_peak > vbc_p_peak
    let vbc = vbc_n_peak
  end
  let feed = ibd_feed * 1e6
  let count = $measured + 1 + 0 * (swing + current + vce + vbc + tail_low + ibd_level + feed)
  if count > 0
    echo \\"drive: $amplitude Vpp in: swing $&swing Vpp, current $&current mA, V_CE $&vce V, V_BC $&vbc V, IBD $&feed uA at $&ibd_level V\\"

* Keep the least swing and tail voltage and the largest of the rest
    if $measured = 0
      set swing_text = \\"$&swing\\"
      set current_text = \\"$&current\\"
      set vce_text = \\"$&vce\\"
      set vbc_text = \\"$&vbc\\"
      set tail_text = \\"$&tail_low\\"
      set level_text = \\"$&ibd_level\\"
      set feed_text = \\"$&feed\\"
    else
      if swing < $swing_text
        set swing_text = \\"$&swing\\"
      end
      if current > $current_text
        set current_text = \\"$&current\\"
      end
      if vce > $vce_text
        set vce_text = \\"$&vce\\"
      end
      if vbc > $vbc_text
        set vbc_text = \\"$&vbc\\"
      end
      if tail_low < $tail_text
        set tail_text = \\"$&tail_low\\"
      end
      if ibd_level > $level_text
        set level_text = \\"$&ibd_level\\"
      end
      if feed < $feed_text
        set feed_text = \\"$&feed\\"
      end
    end
    set measured = \\"$&count\\"
  end
end

* Print the figures only when both amplitudes were measured
if $measured = 2
  echo \\"vout_vpp = $swing_text\\"
  echo \\"icc_ma = $current_text\\"
  echo \\"vce_peak_v = $vce_text\\"
  echo \\"vbc_fwd_v = $vbc_text\\"
  echo \\"tail_min_v = $tail_text\\"
  echo \\"ibd_pin_v = $level_text\\"
  echo \\"ibd_ua = $feed_text\\"
else
  echo \\"drive: ERROR $measured of 2 amplitudes measured\\"
end
.endc
"}
