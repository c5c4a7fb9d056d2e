* PRBS-7 unit pattern, written by benches/prbs7.py: edit and rerun that script, not this file
* 127 bits from 2 ns, 1 ns a bit, 50 ps edges, +1 and -1 V
vpat pat 0 pwl(
+ 0.000n 1 9.000n 1 9.050n -1 15.000n -1
+ 15.050n 1 16.000n 1 16.050n -1 21.000n -1
+ 21.050n 1 23.000n 1 23.050n -1 27.000n -1
+ 27.050n 1 28.000n 1 28.050n -1 29.000n -1
+ 29.050n 1 30.000n 1 30.050n -1 33.000n -1
+ 33.050n 1 37.000n 1 37.050n -1 39.000n -1
+ 39.050n 1 40.000n 1 40.050n -1 43.000n -1
+ 43.050n 1 44.000n 1 44.050n -1 45.000n -1
+ 45.050n 1 47.000n 1 47.050n -1 49.000n -1
+ 49.050n 1 52.000n 1 52.050n -1 53.000n -1
+ 53.050n 1 54.000n 1 54.050n -1 55.000n -1
+ 55.050n 1 56.000n 1 56.050n -1 58.000n -1
+ 58.050n 1 63.000n 1 63.050n -1 64.000n -1
+ 64.050n 1 65.000n 1 65.050n -1 69.000n -1
+ 69.050n 1 72.000n 1 72.050n -1 75.000n -1
+ 75.050n 1 76.000n 1 76.050n -1 78.000n -1
+ 78.050n 1 79.000n 1 79.050n -1 81.000n -1
+ 81.050n 1 83.000n 1 83.050n -1 84.000n -1
+ 84.050n 1 86.000n 1 86.050n -1 87.000n -1
+ 87.050n 1 88.000n 1 88.050n -1 89.000n -1
+ 89.050n 1 91.000n 1 91.050n -1 92.000n -1
+ 92.050n 1 96.000n 1 96.050n -1 97.000n -1
+ 97.050n 1 99.000n 1 99.050n -1 102.000n -1
+ 102.050n 1 104.000n 1 104.050n -1 105.000n -1
+ 105.050n 1 106.000n 1 106.050n -1 108.000n -1
+ 108.050n 1 109.000n 1 109.050n -1 110.000n -1
+ 110.050n 1 113.000n 1 113.050n -1 114.000n -1
+ 114.050n 1 117.000n 1 117.050n -1 119.000n -1
+ 119.050n 1 121.000n 1 121.050n -1 123.000n -1
+ 123.050n 1 124.000n 1 124.050n -1 125.000n -1
+ 125.050n 1 126.000n 1 126.050n -1 127.000n -1
+ 127.050n 1 128.000n 1 128.050n -1
+ )
