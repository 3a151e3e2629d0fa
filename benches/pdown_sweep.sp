Joitap power-down currents, switch states and gate stress with VDDIO absent and the pins swept

.include $ROOT/benches/pdown.inc

.control
.include $ROOT/benches/pdown_start.inc

* SOLVER
* The pad sweeps stopped with a timestep too small at the cold corners, at
* gmin 1e-11 with every step bound, tolerance and method tried; with gmin
* at 1e-12 every sweep runs to its end. An earlier cut of the cells showed
* a 6 mV spike on the pins at ss_cold_3v0 with it, which the gate figure
* would carry.
option gmin=1e-12

* CASES
* VDDIO held at 0 V or open, VCORE at 0 V or its corner value. Pins are
* three digits for PAD, IN_A and IN_B, 0 at 0 V, 1 swept and 2 open. Sweeps
* are 2 ms ramps from 0 to 5.5 V in a transient, not dc sweeps, because a
* failed dc point silently takes a transient one and this circuit fails dc
* points at random levels. At 2.75 V/ms the pin capacitance adds about 5 nA.
set level_text = swept
set window = 20u
alter @vlevel[pwl] = [ 0 0 2m 5.5 ]
set step = 40u
set stop = 2.1m
set tmax = 40u
foreach state 1 2 3 4
  alter rvio_sw r = 1
  set vddio_held = 1
  set vio_text = "VDDIO held at 0 V"
  if $state ge 3
    alter rvio_sw r = 1e9
    set vddio_held = 0
    set vio_text = "VDDIO open"
  end
  alter @vvcore[pwl] = [ 0 0 5u $vdd_corner ]
  set vcore_text = "VCORE $vdd_corner V"
  if ($state eq 1) or ($state eq 3)
    alter @vvcore[pwl] = [ 0 0 1 0 ]
    set vcore_text = "VCORE 0 V"
  end
  echo
  echo "$vio_text, $vcore_text"

  foreach pins 100 212 221 111 122
.include $ROOT/benches/pdown_pins.inc
    set case_text = "$case_text, $vio_text, $vcore_text"

.include $ROOT/benches/pdown_tran.inc
    if $ran eq 1
.include $ROOT/benches/pdown_read.inc
    end
  end
end

* FIGURES
echo
echo "open VDDIO rises to $open_vddio V at most"
set complete = 0
if ($failures eq 0) and ($transients eq 20)
  set complete = 1
  echo "pad_ua = $worst_pad"
  echo "input_ua = $worst_in"
  echo "vddio_ua = $worst_vddio"
  echo "vcore_ua = $worst_vcore"
else
  echo "error: $transients of 20 sweeps ran, no current printed"
end
.include $ROOT/benches/pdown_end.inc
.endc

.end
