* Written by tests/cases/carry/make_cases.py, do not edit
* an element line without its second node or value
Cplanted0 cxp
