* trim_cosim: included before trim.spice by the decks that co-simulate the sequencer (d_cosim on
* Icarus), whose VVP runs only once: trim.spice then reads the MIM monitor's capacitance from the kit's
* capacitor instance instead of an AC run (see its control block).
.control
set trim_cosim
.endc
