* One transient of a case, from 0 V everywhere, with step, stop and tmax set.
* Sets ran to 1 once it reaches its end, and counts it.
destroy all
tran $step $stop 0 $tmax uic
set ran = 0
strcmp no_plot $curplot const
if $no_plot ne 0
  if time[length(time) - 1] gt $stop * 0.999
    set ran = 1
  end
end
if $ran eq 1
  let count = $transients + 1
  set transients = "$&count"
else
  echo "error: $case_text, the transient did not complete"
  let count = $failures + 1
  set failures = "$&count"
end
