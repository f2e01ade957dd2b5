* Three-state output {{PIN}}: {{R}} ohm to {{RAIL}} V from a source of its own (outside the meter).
vpull_{{PIN}} pull_{{PIN}} 0 {{RAIL}}
rpull_{{PIN}} {{PIN}} pull_{{PIN}} {{R}}
