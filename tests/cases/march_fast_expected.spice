* march_fast: sample time and expected word of each read, written by march.py
let read_count = 32
compose sample_time values 388.0000n 428.0000n 468.0000n 508.0000n 548.0000n 588.0000n 628.0000n 668.0000n 708.0000n 748.0000n 788.0000n 828.0000n 868.0000n 908.0000n 948.0000n 988.0000n 1028.0000n 1048.0000n 1068.0000n 1088.0000n 1108.0000n 1128.0000n 1148.0000n 1168.0000n 1188.0000n 1208.0000n 1228.0000n 1248.0000n 1268.0000n 1288.0000n 1308.0000n 1328.0000n
compose expected_word values 21845 43690 21845 43690 21845 43690 21845 43690 21845 43690 21845 43690 21845 43690 21845 43690 43690 21845 43690 21845 43690 21845 43690 21845 43690 21845 43690 21845 43690 21845 43690 21845
