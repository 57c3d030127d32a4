*ng_script
* ============================================================================
* source_290k.ctl: the mixer source's 4*R_s at 290 K at every corner
* ============================================================================

* The NF takes the source at 290 K. ngspice-45 reads a resistor's instance
* temp= as 300.15 K plus its value in .noise, whatever the circuit's
* temperature, so the source resistors carry no temp= and instead get dtemp,
* which adds to the circuit's temperature. A resistor reports that temperature
* in C as @r[temp] once an analysis has set it, so the noise decks source this
* file after their first op.

let src_temp_c = @rs_p[temp]
if src_temp_c < -273
  echo source_290k.ctl: sourced before an analysis set the temperature
  quit 1
end
let src_dtemp = 16.85 - src_temp_c
alter rs_p dtemp = $&src_dtemp
alter rs_n dtemp = $&src_dtemp
