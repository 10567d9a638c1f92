# vvp crashes on an initialised variable in an automatic function

The first lock-detector testbench compiled but vvp (Icarus 13) ended with a segmentation fault before printing anything. The cause was a declaration with an initialiser inside an automatic function (`int phase = k % 64;`). Declaring the variable and assigning it on the next line runs correctly, and the testbenches keep to that form.
