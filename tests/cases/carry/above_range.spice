* Written by tests/cases/carry/make_cases.py, do not edit
* 4 pF more from each top plate to its MSB group, which the model puts near 8 pF for 600 to 601 at tt
Cplanted0 topx bx9 4e-12
Cplanted1 topy by9 4e-12
