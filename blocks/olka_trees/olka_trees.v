// Completion structure with every OLKA row cell, kit buffers on the ports
module olka_trees (
    input  wire [7:0] request,
    input  wire       reset_b,
    output wire       done
);
    wire [7:0] in;
    wire reset_in;
    wire left, right, root, second, third, out, last;
    wire foot_p, foot_q;

    sg13g2_buf_1 in_buffer_0 (.A(request[0]), .X(in[0]));
    sg13g2_buf_1 in_buffer_1 (.A(request[1]), .X(in[1]));
    sg13g2_buf_1 in_buffer_2 (.A(request[2]), .X(in[2]));
    sg13g2_buf_1 in_buffer_3 (.A(request[3]), .X(in[3]));
    sg13g2_buf_1 in_buffer_4 (.A(request[4]), .X(in[4]));
    sg13g2_buf_1 in_buffer_5 (.A(request[5]), .X(in[5]));
    sg13g2_buf_1 in_buffer_6 (.A(request[6]), .X(in[6]));
    sg13g2_buf_1 in_buffer_7 (.A(request[7]), .X(in[7]));
    sg13g2_buf_1 reset_buffer (.A(reset_b), .X(reset_in));

    // first level: private keepers and the majority gate
    olka_c2_wk_1  leaf_weak     (.A(in[0]), .B(in[1]), .Z(left));
    olka_c2_maj_1 leaf_majority (.A(in[2]), .B(in[3]), .Z(right));

    // two shared-keeper leaves on one foot
    olka_skfoot_4 foot        (.P(foot_p), .Q(foot_q));
    olka_c2sk_1   join_shared (.A(left), .B(right), .P(foot_p), .Q(foot_q), .Z(root));
    olka_c2sk_1   leaf_shared (.A(in[4]), .B(in[5]), .P(foot_p), .Q(foot_q), .Z(second));

    // asymmetric join: done rises on both, falls as soon as root falls
    olka_ac2_wk_1 join_asymmetric (.A(root), .B(second), .Z(out));

    // combinational-feedback leaf, and the last join with a reset
    olka_c2_cfb_1 leaf_feedback (.A(in[6]), .B(in[7]), .Z(third));
    olka_c2r_wk_1 join_reset    (.A(out), .B(third), .RESET_B(reset_in), .Z(last));

    sg13g2_buf_1 out_buffer (.A(last), .X(done));
endmodule
