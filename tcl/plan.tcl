# Cells of the plan, built or pending
namespace eval ::plan {
    variable cells {
        olka_c2_wk_1
        olka_c2_maj_1
        olka_c2sk_1
        olka_skfoot_4
        olka_ac2_wk_1
        olka_c2_cfb_1
        olka_c2r_wk_1
        olka_c3_maj_1
        olka_c2_winner_2
    }
}
