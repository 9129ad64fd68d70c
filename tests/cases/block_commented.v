// Stand-in block whose asymmetric cell is commented out
module olka_trees (
    input  wire [5:0] request,
    output wire       done
);
    wire [5:0] in;
    wire left, right, root, second, out;
    wire foot_p, foot_q;

    sg13g2_buf_1 in_buffer_0 (.A(request[0]), .X(in[0]));
    sg13g2_buf_1 in_buffer_1 (.A(request[1]), .X(in[1]));
    sg13g2_buf_1 in_buffer_2 (.A(request[2]), .X(in[2]));
    sg13g2_buf_1 in_buffer_3 (.A(request[3]), .X(in[3]));
    sg13g2_buf_1 in_buffer_4 (.A(request[4]), .X(in[4]));
    sg13g2_buf_1 in_buffer_5 (.A(request[5]), .X(in[5]));

    // first level: private keepers and the majority gate
    olka_c2_wk_1  leaf_weak     (.A(in[0]), .B(in[1]), .Z(left));
    olka_c2_maj_1 leaf_majority (.A(in[2]), .B(in[3]), .Z(right));

    // two shared-keeper leaves on one foot
    olka_skfoot_4 foot        (.P(foot_p), .Q(foot_q));
    olka_c2sk_1   join_shared (.A(left), .B(right), .P(foot_p), .Q(foot_q), .Z(root));
    olka_c2sk_1   leaf_shared (.A(in[4]), .B(in[5]), .P(foot_p), .Q(foot_q), .Z(second));

    // asymmetric join: done rises on both, falls as soon as root falls
    // olka_ac2_wk_1 join_asymmetric (.A(root), .B(second), .Z(out));

    sg13g2_buf_1 out_buffer (.A(out), .X(done));
endmodule
