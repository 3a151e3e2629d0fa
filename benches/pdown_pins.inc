* Pins of one case. pins holds three digits for PAD, IN_A and IN_B, each 0
* for its source at 0 V, 1 for its source at the level and 2 for open, and
* level_text words the level. Sets case_text.
let pin_digits = $pins
set case_text = ""
foreach pin p a b
  strcmp is_pad $pin p
  strcmp is_a $pin a
  if $is_pad eq 0
    let code = floor(pin_digits / 100)
    set pin_name = PAD
  end
  if $is_a eq 0
    let code = floor(pin_digits / 10) - 10 * floor(pin_digits / 100)
    set pin_name = IN_A
  end
  if ($is_pad ne 0) and ($is_a ne 0)
    let code = pin_digits - 10 * floor(pin_digits / 10)
    set pin_name = IN_B
  end
  set code = "$&code"
  if $code eq 2
    alter rsrc_$pin r = 1e9
    alter esrc_$pin gain = 0
    set pin_text = open
  else
    alter rsrc_$pin r = 1k
    alter esrc_$pin gain = $code
    set pin_text = "0 V"
    if $code eq 1
      set pin_text = "$level_text"
    end
  end
  if $is_pad eq 0
    set case_text = "$pin_name $pin_text"
  else
    set case_text = "$case_text, $pin_name $pin_text"
  end
end
