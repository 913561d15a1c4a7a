.. ==========================================================================
.. conduction_nmos_2.rst    Conduction of the NMOS pair, second attempt
.. ==========================================================================

===========================================
Conduction of the NMOS pair, second attempt
===========================================

More coupling at 128 um: 28 um coupling capacitors with 10 kOhm and with 5
kOhm gate resistors gave 146.6 deg and 145.0 deg at tt, but the start-up
envelope reached 8.1 % and 4.2 % at ss_cold against the 5 % limit, because the
gates fall further below VBN when the outputs drop from VDD at EN (Design
notes, section 2.11).
