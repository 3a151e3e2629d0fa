Joitap open/short test with every supply at 0 V: down-diode reading, input current, switch states and gate stress

.include $ROOT/benches/pdown.inc

.control
.include $ROOT/benches/pdown_start.inc

* CASES
* VDDIO held at 0 V, VCORE at 0 V, both inputs at 0 V or at 5.5 V, PAD
* driven by the tester alone. The inputs arrive by 36 us, and from 40 us
* the tester forces -100 uA, or +100 uA with its clamp at 6.0 V, which
* holds the pad there once the current has driven it up. The force comes
* up over 10 us, as a tester's source settles; a step in 1 us stopped
* ngspice with a timestep too small at the slow corners. Currents are the
* largest over the last 50 us of a 100 us force.
alter rvio_sw r = 1
set vddio_held = 1
alter @vvcore[pwl] = [ 0 0 1 0 ]
alter @vlevel[pwl] = [ 0 0 2u 1.98 4u 3.25 6u 4.06 8u 4.58 10u 4.91 14u 5.27 18u 5.42 24u 5.48 30u 5.497 36u 5.5 ]
alter vforce_v dc = 6.0
set level_text = "5.5 V"
set window = 90u
set step = 0.5u
set stop = 140u
set tmax = 0.5u
set diode_v = 0
set diode_reads = 0
foreach force -100 100
  alter @vforce_i[pwl] = [ 0 0 40u 0 50u $force ]
  foreach pins 200 211
.include $ROOT/benches/pdown_pins.inc
    set case_text = "$case_text, $force uA forced"
.include $ROOT/benches/pdown_tran.inc
    if $ran eq 1
.include $ROOT/benches/pdown_read.inc
      let pad_end = v(pad)[length(time) - 1]
      echo "  $case_text: pad at $&pad_end V"
      if $force lt 0
        let lowest = min($diode_v, pad_end)
        set diode_v = "$&lowest"
        let count = $diode_reads + 1
        set diode_reads = "$&count"
      end
    end
  end
end
alter @vforce_i[pwl] = [ 0 0 1 0 ]

* FIGURES
set complete = 0
if ($failures eq 0) and ($transients eq 4) and ($diode_reads eq 2)
  set complete = 1
  echo "pad_v = $diode_v"
  echo "input_ua = $worst_in"
else
  echo "error: $transients of 4 transients ran, no current or pad voltage printed"
end
.include $ROOT/benches/pdown_end.inc
.endc

.end
