* Written by tests/cases/carry/make_cases.py, do not edit
* bit 7 0.15 LSB heavy on both arrays, inside the quarter-LSB trials
Cplanted0 topx bx7 1.12408594e-15
Cplanted1 topy by7 1.12408594e-15
