* ============================================================================
* cmbreak.sp  DC break of the output common-mode loop
* ============================================================================
* The trim gates are held in DC at the settled trim voltage of a wake run;
* 1 GH and 1 F stay out of the wake run, where they stall the transient.

.param cmguess=2.5 hold_ohm=1e12 hold_henry=1n close_ohm=1 close_farad=1p

vhold  hold  0     {cmguess}
rhold  hold  held  {hold_ohm}
lbrk   held  cmin  {hold_henry}
rclose cmout cmin  {close_ohm}
