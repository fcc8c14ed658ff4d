* ============================================================================
* shunt.inc   1 TOhm from every node for the floating top plate
* ============================================================================
*
* In hold the top plate and the array's inner nodes have no DC path, and
* without one the Newton iteration of a ramp run at typical failed as the
* comparator regenerated. The shunt moves a held top plate by under 40 nV
* in a hold.

.options rshunt=1e12
