* march_lv: sample time and expected word of each read, written by march.py
let read_count = 32
compose sample_time values 1940.0000n 2140.0000n 2340.0000n 2540.0000n 2740.0000n 2940.0000n 3140.0000n 3340.0000n 3540.0000n 3740.0000n 3940.0000n 4140.0000n 4340.0000n 4540.0000n 4740.0000n 4940.0000n 5140.0000n 5240.0000n 5340.0000n 5440.0000n 5540.0000n 5640.0000n 5740.0000n 5840.0000n 5940.0000n 6040.0000n 6140.0000n 6240.0000n 6340.0000n 6440.0000n 6540.0000n 6640.0000n
compose expected_word values 21845 43690 21845 43690 21845 43690 21845 43690 21845 43690 21845 43690 21845 43690 21845 43690 43690 21845 43690 21845 43690 21845 43690 21845 43690 21845 43690 21845 43690 21845 43690 21845
