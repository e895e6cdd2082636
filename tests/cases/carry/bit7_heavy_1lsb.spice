* Written by tests/cases/carry/make_cases.py, do not edit
* bit 7 one LSB heavy on both arrays
Cplanted0 topx bx7 7.49390625e-15
Cplanted1 topy by7 7.49390625e-15
