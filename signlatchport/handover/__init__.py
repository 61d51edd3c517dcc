"""Hand-over views: Verilog-A behavioural models (hdl/), xschem symbols and benches (xschem/),
and the glue that compiles, netlists and compares them with the transistor netlists.

tools.py   : compile Verilog-A with openvaf, netlist xschem benches, write DUT netlists
benches.py : ngspice decks (latch delay and offset, switch Ron) run on either view, the
             calibration of the Verilog-A parameters and the model-vs-transistor comparison
"""
