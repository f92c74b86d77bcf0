* ============================================================================
* cmbreak.sp  DC break of the output common-mode loop
* ============================================================================
* ngspice finds no operating point with the CMFB loop closed in DC, so the
* bench runs twice. In the wake run (hold_ohm high, close_ohm low) the loop is
* closed by rclose and the IP wakes from pd, which gives the settled trim
* voltage. In the measuring run (hold_ohm low, close_ohm high) the trim gates
* are held at that voltage through 1 GH, which is open at every analysed
* frequency, and the loop is closed for AC through 1 F. Held a few mV off its
* closed-loop value, cmin sends cmout to a rail, hence the wake run. The
* inductor and the bench's own series capacitor (cbrk, close_farad) stay
* small in the wake run, because 1 GH and 1 F stall the transient.

.param cmguess=2.5 hold_ohm=1e12 hold_henry=1n close_ohm=1 close_farad=1p
.param pdstart={vdd}

vhold  hold  0     {cmguess}
rhold  hold  held  {hold_ohm}
lbrk   held  cmin  {hold_henry}
rclose cmout cmin  {close_ohm}
