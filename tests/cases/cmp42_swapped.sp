compressor table case: S of rows 3 and 4 swapped

.control
compose table values
+  0   0 0 0 0 0   0 0 0
+  1   0 0 0 0 1   1 0 0
+  2   0 0 0 1 1   0 1 0
+  3   0 0 0 1 0   0 0 0
+  4   0 0 1 1 0   1 1 0
+  5   0 0 1 1 1   1 1 0
+  6   0 0 1 0 1   0 1 0
+  7   0 0 1 0 0   1 0 0
+  8   0 1 1 0 0   0 0 1
+  9   0 1 1 0 1   1 0 1
+ 10   0 1 1 1 1   0 1 1
+ 11   0 1 1 1 0   1 0 1
+ 12   0 1 0 1 0   0 1 0
+ 13   0 1 0 1 1   1 1 0
+ 14   0 1 0 0 1   0 1 0
+ 15   0 1 0 0 0   1 0 0
+ 16   1 1 0 0 0   0 0 1
+ 17   1 1 0 0 1   1 0 1
+ 18   1 1 0 1 1   0 1 1
+ 19   1 1 0 1 0   1 0 1
+ 20   1 1 1 1 0   0 1 1
+ 21   1 1 1 1 1   1 1 1
+ 22   1 1 1 0 1   0 1 1
+ 23   1 1 1 0 0   1 0 1
+ 24   1 0 1 0 0   0 0 1
+ 25   1 0 1 0 1   1 0 1
+ 26   1 0 1 1 1   0 1 1
+ 27   1 0 1 1 0   1 0 1
+ 28   1 0 0 1 0   0 1 0
+ 29   1 0 0 1 1   1 1 0
+ 30   1 0 0 0 1   0 1 0
+ 31   1 0 0 0 0   1 0 0
.endc

.end
