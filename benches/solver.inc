* ============================================================================
* solver.inc   KLU for the transient decks that hold the array
* ============================================================================
*
* KLU breaks .noise, and it cannot take the node set that starts each trim
* decision, so the noise decks and the trim fixture keep the default solver.
* Either solver stops now and then in a comparator decision whose step has
* grown past the latch's regeneration time constant. Every deck in which the
* comparator decides includes latch_step.inc, which keeps that step short.

.options klu
