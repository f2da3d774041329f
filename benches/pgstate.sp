* pgstate: the power-good detector's state with its rail held (review R3): .nodeset values for its inner
* nodes in the PG-high state at a 0.75 V rail, so that a precharged bench starts from the detector's real
* steady state; never .ic inside fk_pgood. Benches name the harvester XH.
