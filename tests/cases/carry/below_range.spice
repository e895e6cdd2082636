* Written by tests/cases/carry/make_cases.py, do not edit
* 2 pF more from each sensor pin to vss, which the model puts at -0.74 pF for 100 to 101 at tt
Cplanted0 cxp vss 2e-12
Cplanted1 cxn vss 2e-12
