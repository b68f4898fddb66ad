* Simulator settings of the whole-circuit decks

* INTEGRATION
* Trapezoidal integration at a relative tolerance of 3e-4 took 37% fewer Newton iterations than
* gear at 1e-4 over the sfdr deck's first 600 ns at tt, and 32% fewer over the function deck's.
* Against gear at 1e-4 with the same decks it moved the SFDR by 0.07 dB at tt, the offset
* difference of the mismatch bench by 2 uV and the settling error by less than 1e-5 percentage
* points. The numerical-spread note of the design failure notes compares every move with the
* spread of halving the step and of dividing reltol by ten.
.option method=trap reltol=3e-4
