Joitap power-down currents, switch states and gate stress with VDDIO absent and every pin held

.include $ROOT/benches/pdown.inc

.control
.include $ROOT/benches/pdown_start.inc

* CASES
* VDDIO held at 0 V or open, VCORE at 0 V or its corner value. Pins are
* three digits for PAD, IN_A and IN_B, 0 at 0 V, 1 at 5.5 V and 2 open.
* Each case is an operating point, then a transient that stands for it.
set level_text = "5.5 V"
set window = -1
foreach state 1 2 3 4
  alter rvio_sw r = 1
  set vddio_held = 1
  set vio_text = "VDDIO held at 0 V"
  if $state ge 3
    alter rvio_sw r = 1e9
    set vddio_held = 0
    set vio_text = "VDDIO open"
  end
  alter vvcore dc = $vdd_corner
  alter @vvcore[pwl] = [ 0 0 5u $vdd_corner ]
  set vcore_text = "VCORE $vdd_corner V"
  if ($state eq 1) or ($state eq 3)
    alter vvcore dc = 0
    alter @vvcore[pwl] = [ 0 0 1 0 ]
    set vcore_text = "VCORE 0 V"
  end
  echo
  echo "$vio_text, $vcore_text"

  foreach pins 122 102 120 012 210 021 201 111
.include $ROOT/benches/pdown_pins.inc
    set base_text = "$case_text, $vio_text, $vcore_text"

    * Operating point
    * The level source falls back to -1 V in a transient, so a point that
    * silently became a transient one shows.
    destroy all
    alter @vlevel[pwl] = [ 0 -1 1 -1 ]
    alter vlevel dc = 5.5
    op
    set op_ok = 0
    strcmp no_plot $curplot const
    if $no_plot ne 0
      if abs(v(level) - 5.5) lt 1e-6
        set op_ok = 1
      end
    end
    if $op_ok eq 1
      set op_point
      set case_text = "$base_text, operating point"
.include $ROOT/benches/pdown_read.inc
      unset op_point
      set op_pad = "$&pad_now"
      set op_in = "$&in_now"
      set op_vddio = "$&vddio_now"
      set op_vcore = "$&vcore_now"
    else
      echo "  $base_text: the operating point did not converge, the transient stands for it"
    end

    * Transient
    * A held level arrives as a node that goes live does, approaching 5.5 V
    * with a 5 us time constant. A linear 10 us ramp that stops dead left
    * the gate lines and wells settling after it, and their coupling lifted
    * IN_A 0.6 mV above its 5.5 V source (ss_cold_5v5). Every device that
    * faces a pin with its gate at VSS or VDDIO then stands at the pin's
    * voltage, and that is the figure read.
    alter @vlevel[pwl] = [ 0 0 2u 1.98 4u 3.25 6u 4.06 8u 4.58 10u 4.91 14u 5.27 18u 5.42 24u 5.48 30u 5.497 36u 5.5 ]
    set step = 2u
    set stop = 80u
    set tmax = 2u
    set case_text = "$base_text, transient"
.include $ROOT/benches/pdown_tran.inc
    if $ran eq 1
.include $ROOT/benches/pdown_read.inc
      if $op_ok eq 1
        let differs = abs($op_pad - pad_now) gt 0.1 * pad_now + 1e-3
        let differs = differs or (abs($op_in - in_now) gt 0.1 * in_now + 1e-3)
        let differs = differs or (abs($op_vddio - vddio_now) gt 0.1 * vddio_now + 1e-3)
        let differs = differs or (abs($op_vcore - vcore_now) gt 0.1 * vcore_now + 1e-3)
        if differs
          echo "  the operating point differs from the transient (PAD $op_pad, inputs $op_in, VDDIO $op_vddio, VCORE $op_vcore uA), the transient stands"
        end
      end
    end
  end
end

* FIGURES
echo
echo "open VDDIO rises to $open_vddio V at most"
set complete = 0
if ($failures eq 0) and ($transients eq 32)
  set complete = 1
  echo "pad_ua = $worst_pad"
  echo "input_ua = $worst_in"
  echo "vddio_ua = $worst_vddio"
  echo "vcore_ua = $worst_vcore"
else
  echo "error: $transients of 32 transients ran, no current printed"
end
.include $ROOT/benches/pdown_end.inc
.endc

.end
