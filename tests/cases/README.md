# Test cases

Broken waveform files that the measurement tests feed to the reader, and made-up inputs of the
datasheet plots. The first two waveform files are written by hand; every other file is generated
by `make_cases.py`.

| file | fault |
|---|---|
| garbled.txt | a value that is not a number |
| no_header.txt | no column names |
| short_row.txt | rows with fewer columns than the header |
| time_backwards.txt | time that steps back |

The plot inputs follow the formats of a sign-off run's spec/values.csv and of the model's
codes.csv and startup.csv. Their figures are made up, and each file says so in its first line.

| file | contents or fault |
|---|---|
| sheet_values.csv | rneg, duty and duty_mc at every corner, and one row of another bench |
| sheet_values_garbled.csv | a duty figure that is not a number |
| sheet_values_no_ff_hot.csv | duty rows without ff_hot |
| sheet_codes.csv | amplitude at codes 0 to 31 with Cp 1, 2 and 3 pF at two corners |
| sheet_codes_gap.csv | code 17 missing at tt with Cp 2 pF |
| sheet_codes_twice.csv | a code that appears twice |
| sheet_startup.csv | start-up envelopes at every corner |
| sheet_startup_backwards.csv | time that steps back at ss_cold |
