meas tran {{NAME}} when v({{NODE}})={{MID}} {{EDGE}}=1 td={{TD}}
echo RESULT {{NAME}} $&{{NAME}}
