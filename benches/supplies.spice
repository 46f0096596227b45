* supply, and iref from the 3.3 V bench rail through a current source with 100 kohm beside it
vvcc vcc 0 {vdd}
vrail rail 0 3.3
iiref rail iref dc 0.5m
rrail rail iref 100k
