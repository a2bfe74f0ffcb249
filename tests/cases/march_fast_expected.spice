* march_fast: sample time and expected word of each read, written by march.py
let read_count = 32
compose sample_time values 368.0000n 408.0000n 448.0000n 488.0000n 528.0000n 568.0000n 608.0000n 648.0000n 688.0000n 728.0000n 768.0000n 808.0000n 848.0000n 888.0000n 928.0000n 968.0000n 1008.0000n 1028.0000n 1048.0000n 1068.0000n 1088.0000n 1108.0000n 1128.0000n 1148.0000n 1168.0000n 1188.0000n 1208.0000n 1228.0000n 1248.0000n 1268.0000n 1288.0000n 1308.0000n
compose expected_word values 21845 43690 21845 43690 21845 43690 21845 43690 21845 43690 21845 43690 21845 43690 21845 43690 43690 21845 43690 21845 43690 21845 43690 21845 43690 21845 43690 21845 43690 21845 43690 21845
