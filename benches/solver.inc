* ============================================================================
* solver.inc   KLU for the transient decks that hold the array
* ============================================================================
*
* The array puts 1024 kit capacitors, each with 55 mOhm in series, on the
* top plate. With ngspice's default sparse solver the Newton iteration of a
* converter run failed now and then in an ordinary comparator decision, and
* the run stopped with "timestep too small". KLU ran the same decks through.
* KLU breaks .noise, and it cannot take the node set that starts each trim
* decision, so the noise decks and the trim fixture keep the default solver.

.options klu
