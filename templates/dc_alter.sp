alter vin_{{PIN}} dc = {{LEVEL}}
