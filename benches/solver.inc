* ============================================================================
* solver.inc   KLU for the transient decks that hold the array
* ============================================================================
*
* KLU breaks .noise, and it cannot take the node set that starts each trim
* decision, so the noise decks and the trim fixture keep the default solver.
* Either solver stops now and then in a comparator decision whose step has
* grown past the latch's regeneration time constant. The settle bench and
* the trim fixture include latch_step.inc, which keeps that step short; the
* converter decks leave it out to hold CI within its time.

.options klu
