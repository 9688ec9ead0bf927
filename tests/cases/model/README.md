dac-k0-c4.txt is a table that the model bench's block deck (benches/model/blocks.sp) wrote at the
typical corner: DAC code 4 alone, knee code 0, cathode swept from 0.6 to 1.8 V.
