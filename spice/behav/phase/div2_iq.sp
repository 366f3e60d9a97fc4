* div2_iq in the phase domain (the loop's settling run): I and Q edges from the phase of ck, in
* cycles.  theta = pi ck - pi/4: both low at the release, DIV_I rises an eighth of its period
* later, DIV_Q a quarter period after DIV_I.  A = 70 gives 20 ps 10-90 % edges at 250 MHz (the
* transistor cell's are 9.6 ps, A = 145).  The sources drive their real loads (qspd's gates)
* directly: through 200 ohm (0.2 ps with the gates) the run's steps rang under trap.
.subckt div2_iq vdd vss ck divi divib divq divqb
Bi divi vss V = v(vdd, vss) * (1 + tanh(70 * sin(pi * v(ck) - pi / 4))) / 2
Bib divib vss V = v(vdd, vss) * (1 - tanh(70 * sin(pi * v(ck) - pi / 4))) / 2
Bq divq vss V = v(vdd, vss) * (1 - tanh(70 * cos(pi * v(ck) - pi / 4))) / 2
Bqb divqb vss V = v(vdd, vss) * (1 + tanh(70 * cos(pi * v(ck) - pi / 4))) / 2
.ends div2_iq
