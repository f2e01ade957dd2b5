* The cell drives {{PIN}} through a 0 V source: its current is the driver's own.
vsense_{{PIN}} {{PIN}}_cell {{PIN}} 0
