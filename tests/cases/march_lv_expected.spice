* march_lv: sample time and expected word of each read, written by march.py
let read_count = 32
compose sample_time values 1840.0000n 2040.0000n 2240.0000n 2440.0000n 2640.0000n 2840.0000n 3040.0000n 3240.0000n 3440.0000n 3640.0000n 3840.0000n 4040.0000n 4240.0000n 4440.0000n 4640.0000n 4840.0000n 5040.0000n 5140.0000n 5240.0000n 5340.0000n 5440.0000n 5540.0000n 5640.0000n 5740.0000n 5840.0000n 5940.0000n 6040.0000n 6140.0000n 6240.0000n 6340.0000n 6440.0000n 6540.0000n
compose expected_word values 21845 43690 21845 43690 21845 43690 21845 43690 21845 43690 21845 43690 21845 43690 21845 43690 43690 21845 43690 21845 43690 21845 43690 21845 43690 21845 43690 21845 43690 21845 43690 21845
