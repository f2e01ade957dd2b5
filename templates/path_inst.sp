* {{WHAT}}
x{{NAME}} {{PORTS}} {{CELL}}
