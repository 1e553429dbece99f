* ==================================================================================================
* shunt.sp   Node shunt for the DC and ac decks
* ==================================================================================================
*
* 10 pS from every node to ground, 1% of a unit's output conductance. A disabled unit leaves its
* legs' diodes at zero current, whose nodes then have almost no conductance at tt and slow, and
* the test states' operating points did not converge without it. A filter whose CM loops have
* gone wrong likewise stopped at its operating point instead of reading a cutoff that misses. The
* power-up transients stop with "timestep too small" near 148 us with this shunt, so it is not
* in the sign-off options.
.option rshunt=1e11
