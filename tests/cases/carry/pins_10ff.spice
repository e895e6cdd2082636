* Written by tests/cases/carry/make_cases.py, do not edit
* 10 fF more from each sensor pin to vss
Cplanted0 cxp vss 1e-14
Cplanted1 cxn vss 1e-14
