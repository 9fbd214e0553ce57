"""ixant.char: Liberty characterization from our own ngspice runs.

  function.py   declared cell functions: parse, evaluate, Liberty syntax, sensitizing states
  arcs.py       CharCell (what the engine needs of a cell) and the timing arcs of a cell,
                combinational or (CellSpec.clock set) latch-like ANT cells
  bench.py      ngspice decks (timing/power tables, pin caps, leakage) and their parsers
  characterize.py  extraction, probe (index + time-step sizing), parallel runs, results
  liberty.py    the Liberty writer (kit-style header, pg_pins, NLDM 7x7, latch groups)
  kitref.py     read one cell out of a Liberty file with liberty-parser
  kit.py        validation against sky130_fd_sc_hd (python -m ixant.char.kit)
  report.py     reports/char.md and reports/char_validation.md
  __main__.py   python -m ixant.char: the library at three corners -> lib/ixant12__<corner>.lib
"""
