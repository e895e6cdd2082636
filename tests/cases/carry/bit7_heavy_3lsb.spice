* Written by tests/cases/carry/make_cases.py, do not edit
* bit 7 three LSB heavy on both arrays, past the residue bisection's 2 LSB bracket
Cplanted0 topx bx7 2.24817188e-14
Cplanted1 topy by7 2.24817188e-14
