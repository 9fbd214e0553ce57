* A model library with one empty section, tt: the garbled decks of
* tests/3_extraction_sim/test_sim_garbled.py need no transistor models, and ngspice
* then starts in well under a second instead of ~7 s for the kit's combined models.
.lib tt
.endl tt
