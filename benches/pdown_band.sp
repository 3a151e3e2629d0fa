Joitap currents, switch states and gate stress with VDDIO held partly up and the pad high

.include $ROOT/benches/pdown.inc

.control
.include $ROOT/benches/pdown_start.inc

* SOLVER
* With gmin at 1e-11 the holds at VDDIO 1.6 V stopped with a timestep too
* small at ss_cold_3v0, ss_cold_5v5 and ff_cold_5v5, with gear alike. They
* run to their end with gmin at 1e-12.
option gmin=1e-12

* CASES
* VDDIO held at 1.6, 2.0 and 2.4 V, between absent and valid, VCORE up,
* code 00. PAD at 5.5 V, one input at 1 V and the other at 0 V. VDDIO is
* up by 10 us and the pins arrive from 20 us as a node that goes live does.
* The currents are read at the end of a 300 us hold.
alter rvio_sw r = 1
set vddio_held = 1
set vddio_fed = 1
alter @vvcore[pwl] = [ 0 0 5u $vdd_corner ]
alter @vlevel[pwl] = [ 0 0 20u 0 22u 1.98 24u 3.25 26u 4.06 28u 4.58 30u 4.91 34u 5.27 38u 5.42 44u 5.48 50u 5.497 56u 5.5 ]
set level_text = "5.5 V"
set window = -1
set step = 0.5u
set stop = 300u
set tmax = 1u
let one_volt = 1 / 5.5
set one_volt = "$&one_volt"
foreach vio 1.6 2.0 2.4
  alter @vvddio[pwl] = [ 0 0 10u $vio ]
  foreach pins 110 101
.include $ROOT/benches/pdown_pins.inc
    if $pins eq 110
      alter esrc_a gain = $one_volt
      set case_text = "PAD 5.5 V, IN_A 1 V, IN_B 0 V, VDDIO $vio V"
    else
      alter esrc_b gain = $one_volt
      set case_text = "PAD 5.5 V, IN_A 0 V, IN_B 1 V, VDDIO $vio V"
    end
.include $ROOT/benches/pdown_tran.inc
    if $ran eq 1
      let vok_end = v(xpath.vok)[length(time) - 1]
      if vok_end lt $vio / 2
        echo "  $case_text: vok low at the end of the hold ($&vok_end V)"
      else
        echo "  $case_text: vok high at the end of the hold ($&vok_end V), so this level is not inside the band at this corner"
        set pad_valid = 1
      end
.include $ROOT/benches/pdown_read.inc
      unset pad_valid
    end
  end
end

* FIGURES
set complete = 0
if ($failures eq 0) and ($transients eq 6)
  set complete = 1
  echo "pad_ua = $worst_pad"
  echo "input_ua = $worst_in"
  echo "vddio_ua = $worst_vddio"
  echo "vcore_ua = $worst_vcore"
else
  echo "error: $transients of 6 transients ran, no current printed"
end
.include $ROOT/benches/pdown_end.inc
.endc

.end
