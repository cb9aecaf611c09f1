* tis_cf in the form an extractor writes it, written by hand for tests/test_cap_value.py
.subckt tis_cf OUTP INP OUTN INN
X0 INN OUTN__label5xt0 cap_cmim l=1.2u w=1.2u
X1 INP OUTP__label4xt0 cap_cmim l=1.2u w=1.2u
Rw0 OUTN OUTN__label5xt0 0.0375
Rw1 OUTP OUTP__label4xt0 0.0375
Cw0 INN INP 4.36e-17
Cw3 INP OUTP__label4xt0 WIRING
Cw4 INP untied_substrate 1.9854e-16
Cw7 OUTP__label4xt0 untied_substrate 2.6536e-16
Rsubstrate untied_substrate 0 1m
.ends tis_cf
