vin_{{PIN}} {{PIN}} 0 dc 0
