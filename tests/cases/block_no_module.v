// Stand-in file with no module
sg13g2_buf_1 lone (.A(a), .X(b));
