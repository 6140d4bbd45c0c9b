Operating-point guesses of the current limit
============================================

The first whole run with ``ldo_limit`` took minutes per corner in
``stability_ramp``, and every bench with an operating point reported that it had
converged only through ngspice's transient fallback. Without the limit the same
decks converged from their guesses directly.

The cause was the guess for ``nsense``, the drain of the sense replica, which
was set to 0.5 V, below the threshold of the NMOS diode on that node. A scratch
``psrr`` run at tt with each of the three new guesses alone showed the fallback
only with this one, and gmin and source stepping failed from it as well.

With a guess of 0.8 V, near the diode's VGS at the replica's 8 uA at 2 mA,
``stability_ramp`` at ss_3v0_m40 converged every state directly again. The
block was redrawn afterwards with the threshold sink below the replica
(``failure-limit-well-junction``). Its guesses are ``nx`` at 0.1 V, where the
sink holds it in triode, and ``nref`` at 0.8 V, the VGS of the reference diode.
``np`` needs no guess. In the whole run of the redrawn block ``stability``,
``psrr`` and ``noise`` converged without the fallback at every corner, and
``stability_ramp`` fell back in 21 states, against 18 before the limit.
