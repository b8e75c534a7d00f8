* Test transistor card: global parameters, a subcircuit and two bins
.option scale=1.0u

.param
+ tox_nom = 4e-09
+ tox = {tox_nom*corner_factor} ; follows the corner
+ tox_ratio = {tox/tox_nom}

.subckt test_nfet d g s b mult=1
.param l = 1 w = 1 nf = 1
Mtest_nfet d g s b test_model l = {l} w = {w} nf = {nf}
.model test_model.1 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1E-6 wmin = 1E-6 wmax = 1E-4
+ epsrox = 3.9 toxe = 8e-9
+ cgso = {1e-10/tox_ratio} cgdo = {1e-10/tox_ratio}
.model test_model.2 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1E-6 wmin = 4.2E-7 wmax = 1E-6
+ epsrox = 3.9 toxe = 4e-9
* a comment inside the card
+ cgso = {2e-10/tox_ratio} cgdo = {2e-10/tox_ratio}
.ends test_nfet
