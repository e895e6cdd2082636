* Written by tests/cases/carry/make_cases.py, do not edit
* 0.49 pF more from each sensor pin to vss, which keeps 100 to 101 at 0.01 pF and puts 95 to 96 at -0.03 pF at tt
Cplanted0 cxp vss 4.9e-13
Cplanted1 cxn vss 4.9e-13
