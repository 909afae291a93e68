* biased_input with every DC method of the operating point turned off. ngspice then
* takes the end of its 10 us transient, in which the bench's 1 uF block has charged
* only a tenth of the way (tau about 100 us with the source's 50 ohm).
.option noopiter gminsteps=0 srcsteps=0
.include biased_input.spice
