* Capacitors of the extracted cell around OUT, for tests/test_capacitors.sh
.subckt lna_capacitors GP GN IN OUT IBIAS VDDH VSS
Cw0 GN GP 3.23164e-14
Cw6 GP OUT 1.377e-17
Cw20 OUT VSS 4.3508e-15
Cw21 OUT feedback_n 4.2146e-16
.ends
