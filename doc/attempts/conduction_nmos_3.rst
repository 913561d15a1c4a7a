.. ==========================================================================
.. conduction_nmos_3.rst    Conduction of the NMOS pair, third attempt
.. ==========================================================================

==========================================
Conduction of the NMOS pair, third attempt
==========================================

The drawn core uses 25 um coupling capacitors with 5 kOhm, between the two
variants of the second attempt. On the extracted core at code 5 the NMOS pair
conducts for 149.0 deg at tt, 133.0 deg at ff_cold, 161.8 deg at ss_hot and
166.6 deg at ff_hot (CI run of commit 4a17aed), so the row is met at tt and
ff_cold only (Design notes, section 2.11).
