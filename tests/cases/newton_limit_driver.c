#include <dlfcn.h>
#include <stdio.h>
#include <stdlib.h>
#include <string.h>

#include "newton_limit_fake.h"

#define VECTOR 6
#define SOLVER_FLAGS (CALC_RESIST_JACOBIAN | CALC_OP | CALC_RESIST_RESIDUAL | ENABLE_LIM | CALC_RESIST_LIM_RHS | CALC_NOISE)
#define TRAN (SOLVER_FLAGS | CALC_REACT_JACOBIAN | CALC_REACT_RESIDUAL | CALC_REACT_LIM_RHS | ANALYSIS_TRAN)
#define TRAN_OP (SOLVER_FLAGS | ANALYSIS_TRAN)
#define DC (SOLVER_FLAGS | ANALYSIS_DC | ANALYSIS_STATIC)

#define EVAL(inst, solve, time, flags, want) eval(__LINE__, inst, solve, time, flags, want)
#define RHS_DC(inst, solve) rhs(__LINE__, inst, solve, 0)
#define RHS_TRAN(inst, solve) rhs(__LINE__, inst, solve, 1)
#define SEEN(seen, ...) compare(__LINE__, seen, (const double[FAKE_NODES]){__VA_ARGS__})

static descriptor_t *descriptor;
static double *seen_eval, *seen_rhs, *seen_alpha;
static uint32_t *eval_result;
static int failures, evaluations, limited;

static void restored(int line, const double *before, const double *solve)
{
    if (memcmp(before, solve, VECTOR * sizeof(double))) {
        printf("line %d: vector not restored\n", line);
        failures++;
    }
}

static void eval(int line, instance_t *inst, double *solve, double time, uint32_t flags, uint32_t want)
{
    double before[VECTOR];
    memcpy(before, solve, sizeof before);
    sim_info_t info = {.abstime = time, .prev_solve = solve, .flags = flags};
    uint32_t result = descriptor->eval(NULL, inst, NULL, &info);
    evaluations++;
    limited += (result & EVAL_RET_FLAG_LIM) != 0;
    if (result != want) {
        printf("line %d: eval returned %u, not %u\n", line, result, want);
        failures++;
    }
    restored(line, before, solve);
}

static void rhs(int line, instance_t *inst, double *solve, int tran)
{
    double before[VECTOR], dst[VECTOR] = {0};
    memcpy(before, solve, sizeof before);
    if (tran)
        descriptor->load_spice_rhs_tran(inst, NULL, dst, solve, 0.25);
    else
        descriptor->load_spice_rhs_dc(inst, NULL, dst, solve);
    if (*seen_alpha != (tran ? 0.25 : 0)) {
        printf("line %d: alpha %g\n", line, *seen_alpha);
        failures++;
    }
    restored(line, before, solve);
}

static void compare(int line, const double *seen, const double *want)
{
    static const char *names[FAKE_NODES] = {"a", "b", "g", "c", "i", "d"};
    for (int i = 0; i < FAKE_NODES; i++)
        if (seen[i] != want[i]) {
            printf("line %d: node %s at %.17g, not %.17g\n", line, names[i], seen[i], want[i]);
            failures++;
        }
}

int main(int argc, char **argv)
{
    if (argc != 2) {
        fprintf(stderr, "usage: newton_limit_driver FAKE.osdi\n");
        return 2;
    }
    void *library = dlopen(argv[1], RTLD_NOW);
    if (!library) {
        fprintf(stderr, "%s\n", dlerror());
        return 2;
    }
    descriptor = dlsym(library, "OSDI_DESCRIPTORS");
    seen_eval = dlsym(library, "seen_eval");
    seen_rhs = dlsym(library, "seen_rhs");
    seen_alpha = dlsym(library, "seen_alpha");
    eval_result = dlsym(library, "eval_result");
    if (!descriptor || !seen_eval || !seen_rhs || !seen_alpha || !eval_result) {
        fprintf(stderr, "%s lacks the fake's symbols\n", argv[1]);
        return 2;
    }

    const char *volts = getenv("NEWTON_LIMIT_VOLTS");
    double step = volts && *volts ? atof(volts) : 1.0;
    int off = step == 0;
    uint32_t lim = off ? 0 : EVAL_RET_FLAG_LIM;

    /* one has g on ground, c collapsed onto b and a flow node i. two shares one's unknowns of i and d,
       with its c on ground and its d collapsed onto its b */
    instance_t one = {.mapping = {1, 2, 0, 2, 3, 4}};
    instance_t two = {.mapping = {5, 4, 0, 0, 3, 4}};
    double t1 = 1e-9, t2 = 2e-9, t3 = 3e-9;

    /* first iterate of an attempt */
    double x1[VECTOR] = {0, 1.0, 2.0, 7.0, 0.5, 99};
    EVAL(&one, x1, t1, TRAN, 0);
    SEEN(seen_eval, 1.0, 2.0, 0, 2.0, 7.0, 0.5);
    RHS_TRAN(&one, x1);
    SEEN(seen_rhs, 1.0, 2.0, 0, 2.0, 7.0, 0.5);

    /* a up and d down by 5 V, with ground and the flow moved too. two is evaluated before either load */
    double x2[VECTOR] = {4.0, 6.0, 1.5, 30.0, -4.5, 99};
    double a2 = off ? 6.0 : 1.0 + step, d2 = off ? -4.5 : 0.5 - step;
    EVAL(&one, x2, t1, TRAN, lim);
    SEEN(seen_eval, a2, 1.5, 4.0, 1.5, 30.0, d2);
    EVAL(&two, x2, t1, TRAN, 0);
    SEEN(seen_eval, 99, -4.5, 4.0, 4.0, 30.0, -4.5);
    RHS_TRAN(&one, x2);
    SEEN(seen_rhs, a2, 1.5, 4.0, 1.5, 30.0, d2);
    RHS_TRAN(&two, x2);
    SEEN(seen_rhs, 99, -4.5, 4.0, 4.0, 30.0, -4.5);
    RHS_TRAN(&one, x2);
    SEEN(seen_rhs, 6.0, 1.5, 4.0, 1.5, 30.0, -4.5);

    /* the next step starts from the limited voltages, and the model's own flags are kept */
    *eval_result = EVAL_RET_FLAG_FINISH;
    double x3[VECTOR] = {0, -10.0, 1.5, 30.0, -4.5, 99};
    double a3 = off ? -10.0 : 1.0, d3 = off ? -4.5 : 0.5 - 2 * step;
    EVAL(&one, x3, t1, TRAN, EVAL_RET_FLAG_FINISH | lim);
    SEEN(seen_eval, a3, 1.5, 0, 1.5, 30.0, d3);
    RHS_DC(&one, x3);
    SEEN(seen_rhs, a3, 1.5, 0, 1.5, 30.0, d3);
    *eval_result = 0;

    /* within the step */
    double x4[VECTOR] = {0, a3 + 0.5 * step, 1.5, 30.0, d3 - 0.5 * step, 99};
    EVAL(&one, x4, t1, TRAN, 0);
    SEEN(seen_eval, a3 + 0.5 * step, 1.5, 0, 1.5, 30.0, d3 - 0.5 * step);
    RHS_TRAN(&one, x4);
    SEEN(seen_rhs, a3 + 0.5 * step, 1.5, 0, 1.5, 30.0, d3 - 0.5 * step);

    /* a new time point passes, its second iterate is held, and its load never comes */
    double x5[VECTOR] = {0, 8.0, 1.5, 30.0, -4.5, 99};
    EVAL(&one, x5, t2, TRAN, 0);
    SEEN(seen_eval, 8.0, 1.5, 0, 1.5, 30.0, -4.5);
    double x6[VECTOR] = {0, 13.0, 1.5, 30.0, -4.5, 99};
    EVAL(&one, x6, t2, TRAN, lim);
    SEEN(seen_eval, off ? 13.0 : 8.0 + step, 1.5, 0, 1.5, 30.0, -4.5);

    /* operating points are never limited, and the stale limit is not loaded */
    double x7[VECTOR] = {0, 50.0, -50.0, 30.0, 40.0, 99};
    EVAL(&one, x7, 0, DC, 0);
    SEEN(seen_eval, 50.0, -50.0, 0, -50.0, 30.0, 40.0);
    RHS_DC(&one, x7);
    SEEN(seen_rhs, 50.0, -50.0, 0, -50.0, 30.0, 40.0);
    double x8[VECTOR] = {0, -50.0, 50.0, 30.0, -40.0, 99};
    EVAL(&one, x8, 0, TRAN_OP, 0);
    SEEN(seen_eval, -50.0, 50.0, 0, 50.0, 30.0, -40.0);
    RHS_DC(&one, x8);
    SEEN(seen_rhs, -50.0, 50.0, 0, 50.0, 30.0, -40.0);
    EVAL(&one, x7, 0, TRAN_OP, 0);
    SEEN(seen_eval, 50.0, -50.0, 0, -50.0, 30.0, 40.0);

    /* back in the transient */
    double x9[VECTOR] = {0, 1.0, 1.0, 0, 1.0, 99};
    EVAL(&one, x9, t3, TRAN, 0);
    EVAL(&one, x9, t3, TRAN, 0);
    SEEN(seen_eval, 1.0, 1.0, 0, 1.0, 0, 1.0);

    printf("evaluations %d limited %d failures %d\n", evaluations, limited, failures);
    return failures ? 1 : 0;
}
