* Written by tests/cases/carry/make_cases.py, do not edit
* bit 7 0.35 LSB heavy on both arrays, past the quarter-LSB trials
Cplanted0 topx bx7 2.62286719e-15
Cplanted1 topy by7 2.62286719e-15
