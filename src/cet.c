/* ---------------------------------------------------------------------------
 * cet.c : capture-emission time map and occupancy steps
 * ------------------------------------------------------------------------- */
#ifndef USE_TCL_STUBS
#define USE_TCL_STUBS
#endif
#include <tcl.h>
#include <math.h>
#include <stdint.h>
#include <stdlib.h>
#include <string.h>

#define KERNEL_RADIUS 4

#ifndef TCL_SIZE_MAX
typedef int Tcl_Size;
#endif

/* ---------------------------------------------------------------------------
 * Generator
 * ------------------------------------------------------------------------- */

static uint64_t splitmix64(uint64_t *state)
{
    uint64_t z = (*state += 0x9e3779b97f4a7c15ULL);
    z = (z ^ (z >> 30)) * 0xbf58476d1ce4e5b9ULL;
    z = (z ^ (z >> 27)) * 0x94d049bb133111ebULL;
    return z ^ (z >> 31);
}

/* uniform in (0, 1), never 0, from the top 53 bits */
static double uniform(uint64_t *state)
{
    return ((double)(splitmix64(state) >> 11) + 0.5) * (1.0 / 9007199254740992.0);
}

/* Box-Muller: one pair of standard normal values per two draws */
static void normal_pair(uint64_t *state, double *first, double *second)
{
    double radius = sqrt(-2.0 * log(uniform(state)));
    double angle = 2.0 * M_PI * uniform(state);
    *first = radius * cos(angle);
    *second = radius * sin(angle);
}

static int get_seed(Tcl_Interp *interp, Tcl_Obj *obj, uint64_t *seed)
{
    Tcl_WideInt value;
    if (Tcl_GetWideIntFromObj(interp, obj, &value) != TCL_OK || value < 0) {
        Tcl_ResetResult(interp);
        Tcl_SetObjResult(interp, Tcl_ObjPrintf(
            "seed '%s' is not a non-negative integer", Tcl_GetString(obj)));
        return TCL_ERROR;
    }
    *seed = (uint64_t)value;
    return TCL_OK;
}

static int get_count(Tcl_Interp *interp, Tcl_Obj *obj, const char *what, int least, int *count)
{
    if (Tcl_GetIntFromObj(interp, obj, count) != TCL_OK || *count < least) {
        Tcl_ResetResult(interp);
        Tcl_SetObjResult(interp, Tcl_ObjPrintf(
            "%s '%s' is not an integer of at least %d", what, Tcl_GetString(obj), least));
        return TCL_ERROR;
    }
    return TCL_OK;
}

static int get_number(Tcl_Interp *interp, Tcl_Obj *obj, const char *what, double *value)
{
    if (Tcl_GetDoubleFromObj(interp, obj, value) != TCL_OK || !isfinite(*value)) {
        Tcl_ResetResult(interp);
        Tcl_SetObjResult(interp, Tcl_ObjPrintf("%s '%s' is not a number", what, Tcl_GetString(obj)));
        return TCL_ERROR;
    }
    return TCL_OK;
}

/* list of doubles; count must match when given */
static int get_numbers(Tcl_Interp *interp, Tcl_Obj *list, const char *what,
                       int multiple, double **values, int *count)
{
    Tcl_Size length;
    Tcl_Obj **items;
    if (Tcl_ListObjGetElements(interp, list, &length, &items) != TCL_OK) {
        return TCL_ERROR;
    }
    if (multiple > 1 && length % multiple != 0) {
        Tcl_SetObjResult(interp, Tcl_ObjPrintf(
            "%s has %ld values, not a multiple of %d", what, (long)length, multiple));
        return TCL_ERROR;
    }
    *values = (double *)ckalloc(sizeof(double) * (length > 0 ? length : 1));
    for (Tcl_Size index = 0; index < length; index++) {
        if (get_number(interp, items[index], what, &(*values)[index]) != TCL_OK) {
            ckfree((char *)*values);
            return TCL_ERROR;
        }
    }
    *count = (int)length;
    return TCL_OK;
}

static Tcl_Obj *number_list(const double *values, int count)
{
    Tcl_Obj *list = Tcl_NewListObj(0, NULL);
    for (int index = 0; index < count; index++) {
        Tcl_ListObjAppendElement(NULL, list, Tcl_NewDoubleObj(values[index]));
    }
    return list;
}

/* splitmix64 SEED COUNT: the generator's first values, as unsigned decimals */
static int SplitmixCmd(void *data, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    uint64_t state;
    int count;
    (void)data;
    if (objc != 3) {
        Tcl_WrongNumArgs(interp, 1, objv, "seed count");
        return TCL_ERROR;
    }
    if (get_seed(interp, objv[1], &state) != TCL_OK
        || get_count(interp, objv[2], "count", 1, &count) != TCL_OK) {
        return TCL_ERROR;
    }
    Tcl_Obj *list = Tcl_NewListObj(0, NULL);
    for (int index = 0; index < count; index++) {
        char text[32];
        snprintf(text, sizeof text, "%llu", (unsigned long long)splitmix64(&state));
        Tcl_ListObjAppendElement(NULL, list, Tcl_NewStringObj(text, -1));
    }
    Tcl_SetObjResult(interp, list);
    return TCL_OK;
}

/* generate SEED COUNT MEAN_C SIGMA_C MEAN_E SIGMA_E RHO IMPACT
 * Flat list of log10 tau_C, log10 tau_E (s) and threshold impact (V) per
 * trap: log-normal times whose logarithms correlate by RHO, and an
 * exponential impact of mean IMPACT. */
static int TrapsCmd(void *data, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    static const char *names[] = {"mean_c", "sigma_c", "mean_e", "sigma_e", "rho", "impact"};
    uint64_t state;
    int count;
    double p[6];
    (void)data;
    if (objc != 9) {
        Tcl_WrongNumArgs(interp, 1, objv, "seed count mean_c sigma_c mean_e sigma_e rho impact");
        return TCL_ERROR;
    }
    if (get_seed(interp, objv[1], &state) != TCL_OK
        || get_count(interp, objv[2], "count", 1, &count) != TCL_OK) {
        return TCL_ERROR;
    }
    for (int index = 0; index < 6; index++) {
        if (get_number(interp, objv[3 + index], names[index], &p[index]) != TCL_OK) {
            return TCL_ERROR;
        }
    }
    if (p[1] < 0 || p[3] < 0 || p[4] < -1 || p[4] > 1 || p[5] <= 0) {
        Tcl_SetObjResult(interp, Tcl_NewStringObj(
            "sigmas must not be negative, rho must lie in -1 to 1 and the impact must be positive", -1));
        return TCL_ERROR;
    }
    double *values = (double *)ckalloc(sizeof(double) * 3 * count);
    double across = sqrt(1.0 - p[4] * p[4]);
    for (int trap = 0; trap < count; trap++) {
        double first, second;
        normal_pair(&state, &first, &second);
        values[3 * trap] = p[0] + p[1] * first;
        values[3 * trap + 1] = p[2] + p[3] * (p[4] * first + across * second);
        values[3 * trap + 2] = -p[5] * log(uniform(&state));
    }
    Tcl_SetObjResult(interp, number_list(values, 3 * count));
    ckfree((char *)values);
    return TCL_OK;
}

/* ---------------------------------------------------------------------------
 * Map
 * ------------------------------------------------------------------------- */

static int bin_of(double log_tau, int bins, double low, double high)
{
    int index = (int)floor((log_tau - low) / (high - low) * bins);
    if (index < 0) {
        return 0;
    }
    return index >= bins ? bins - 1 : index;
}

/* bin TRAPS BINS LOW HIGH
 * Each trap's impact times its equilibrium occupancy difference
 * tau_E/(tau_C+tau_E), summed into BINS by BINS bins of log10 tau from LOW
 * to HIGH (row tau_C, column tau_E). Traps outside the range fall into the
 * edge bins. */
static int BinCmd(void *data, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    double *traps, low, high;
    int count, bins;
    (void)data;
    if (objc != 5) {
        Tcl_WrongNumArgs(interp, 1, objv, "traps bins low high");
        return TCL_ERROR;
    }
    if (get_count(interp, objv[2], "bins", 1, &bins) != TCL_OK
        || get_number(interp, objv[3], "low", &low) != TCL_OK
        || get_number(interp, objv[4], "high", &high) != TCL_OK) {
        return TCL_ERROR;
    }
    if (high <= low) {
        Tcl_SetObjResult(interp, Tcl_NewStringObj("high must lie above low", -1));
        return TCL_ERROR;
    }
    if (get_numbers(interp, objv[1], "trap list", 3, &traps, &count) != TCL_OK) {
        return TCL_ERROR;
    }
    double *map = (double *)ckalloc(sizeof(double) * bins * bins);
    memset(map, 0, sizeof(double) * bins * bins);
    for (int trap = 0; trap < count / 3; trap++) {
        double log_c = traps[3 * trap], log_e = traps[3 * trap + 1];
        double occupancy = 1.0 / (1.0 + pow(10.0, log_c - log_e));
        map[bin_of(log_c, bins, low, high) * bins + bin_of(log_e, bins, low, high)]
            += traps[3 * trap + 2] * occupancy;
    }
    Tcl_SetObjResult(interp, number_list(map, bins * bins));
    ckfree((char *)map);
    ckfree((char *)traps);
    return TCL_OK;
}

/* One axis of the convolution. Each bin spreads its weight over its
 * neighbours by a Gaussian of one bin, cut at KERNEL_RADIUS bins; near an
 * edge the weights are renormalised over the bins that exist, so the total
 * is kept. */
static void spread(const double *in, double *out, int bins, int along_rows)
{
    double kernel[2 * KERNEL_RADIUS + 1];
    for (int offset = -KERNEL_RADIUS; offset <= KERNEL_RADIUS; offset++) {
        kernel[offset + KERNEL_RADIUS] = exp(-0.5 * offset * offset);
    }
    memset(out, 0, sizeof(double) * bins * bins);
    for (int row = 0; row < bins; row++) {
        for (int column = 0; column < bins; column++) {
            double weight = in[row * bins + column];
            if (weight == 0.0) {
                continue;
            }
            int here = along_rows ? row : column;
            double sum = 0.0;
            for (int offset = -KERNEL_RADIUS; offset <= KERNEL_RADIUS; offset++) {
                if (here + offset >= 0 && here + offset < bins) {
                    sum += kernel[offset + KERNEL_RADIUS];
                }
            }
            for (int offset = -KERNEL_RADIUS; offset <= KERNEL_RADIUS; offset++) {
                int there = here + offset;
                if (there < 0 || there >= bins) {
                    continue;
                }
                double share = weight * kernel[offset + KERNEL_RADIUS] / sum;
                if (along_rows) {
                    out[there * bins + column] += share;
                } else {
                    out[row * bins + there] += share;
                }
            }
        }
    }
}

/* smooth MAP BINS: Gaussian of one bin width in both axes, total kept */
static int SmoothCmd(void *data, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    double *map;
    int count, bins;
    (void)data;
    if (objc != 3) {
        Tcl_WrongNumArgs(interp, 1, objv, "map bins");
        return TCL_ERROR;
    }
    if (get_count(interp, objv[2], "bins", 1, &bins) != TCL_OK) {
        return TCL_ERROR;
    }
    if (get_numbers(interp, objv[1], "map", 1, &map, &count) != TCL_OK) {
        return TCL_ERROR;
    }
    if (count != bins * bins) {
        ckfree((char *)map);
        Tcl_SetObjResult(interp, Tcl_ObjPrintf("map has %d values, not %d by %d", count, bins, bins));
        return TCL_ERROR;
    }
    double *middle = (double *)ckalloc(sizeof(double) * count);
    spread(map, middle, bins, 1);
    spread(middle, map, bins, 0);
    Tcl_SetObjResult(interp, number_list(map, count));
    ckfree((char *)middle);
    ckfree((char *)map);
    return TCL_OK;
}

/* ---------------------------------------------------------------------------
 * Occupancy
 * ------------------------------------------------------------------------- */

typedef struct {
    double count;      /* whole periods */
    double on;         /* powered seconds per period */
    double off;        /* unpowered seconds per period */
    double stress;     /* stress fraction while powered */
    double scale_c;    /* tau_C factor of the segment's temperature and supply */
    double scale_e;    /* tau_E factor of the segment's temperature */
} segment_t;

/* at most this many moments per segment are judged for the peak */
#define PEAK_SAMPLES 4096

/* Period indices judged for the peak: all when few, otherwise evenly
 * spaced in log, first and last included. */
static int peak_moments(double count, double *moments)
{
    if (count <= PEAK_SAMPLES) {
        int total = (int)count;
        for (int n = 1; n <= total; n++) {
            moments[n - 1] = n;
        }
        return total;
    }
    int total = 0;
    double last = 0.0;
    for (int sample = 0; sample < PEAK_SAMPLES; sample++) {
        double n = floor(exp(log(count) * sample / (PEAK_SAMPLES - 1.0)) + 0.5);
        if (sample == PEAK_SAMPLES - 1) {
            n = count;
        }
        if (n > last) {
            moments[total++] = n;
            last = n;
        }
    }
    return total;
}

/* evolve BINS SEGMENTS ?INITIAL?
 * BINS is a flat list of tau_C (s), tau_E (s) and weight (V) per bin;
 * SEGMENTS a list of {count on off stress scale_c scale_e}. While powered,
 * P(t+dt) = Pinf + (P - Pinf) exp(-k dt), k = s/tau_C + (1-s)/tau_E,
 * Pinf = s/(tau_C k); while unpowered P decays with tau_E. A segment's
 * periods compose into one affine map per bin. Returns {peak P end E
 * occupancy {...}}: the weighted sum's largest value at the start of life
 * and at the start and end of each powered interval judged, its value at
 * the end, and each bin's final occupancy. */
static int EvolveCmd(void *data, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    double *bins, *initial = NULL;
    int values, initial_count = 0;
    Tcl_Size segment_count;
    Tcl_Obj **segment_objs;
    (void)data;
    if (objc != 3 && objc != 4) {
        Tcl_WrongNumArgs(interp, 1, objv, "bins segments ?initial?");
        return TCL_ERROR;
    }
    if (get_numbers(interp, objv[1], "bin list", 3, &bins, &values) != TCL_OK) {
        return TCL_ERROR;
    }
    int count = values / 3;
    for (int bin = 0; bin < count; bin++) {
        if (!(bins[3 * bin] > 0) || !(bins[3 * bin + 1] > 0)) {
            ckfree((char *)bins);
            Tcl_SetObjResult(interp, Tcl_ObjPrintf("bin %d: tau_C and tau_E must be positive", bin));
            return TCL_ERROR;
        }
    }
    if (objc == 4) {
        if (get_numbers(interp, objv[3], "initial occupancy", 1, &initial, &initial_count) != TCL_OK) {
            ckfree((char *)bins);
            return TCL_ERROR;
        }
        if (initial_count != count) {
            Tcl_SetObjResult(interp, Tcl_ObjPrintf(
                "initial occupancy has %d values for %d bins", initial_count, count));
            ckfree((char *)bins);
            ckfree((char *)initial);
            return TCL_ERROR;
        }
    }
    if (Tcl_ListObjGetElements(interp, objv[2], &segment_count, &segment_objs) != TCL_OK) {
        ckfree((char *)bins);
        if (initial) ckfree((char *)initial);
        return TCL_ERROR;
    }
    segment_t *segments = (segment_t *)ckalloc(sizeof(segment_t) * (segment_count > 0 ? segment_count : 1));
    for (Tcl_Size index = 0; index < segment_count; index++) {
        double *fields = NULL;
        int field_count = 0;
        int read = get_numbers(interp, segment_objs[index], "segment", 1, &fields, &field_count);
        if (read != TCL_OK || field_count != 6) {
            if (read == TCL_OK) ckfree((char *)fields);
            Tcl_SetObjResult(interp, Tcl_ObjPrintf(
                "segment %ld '%s' is not {count on off stress scale_c scale_e}",
                (long)index, Tcl_GetString(segment_objs[index])));
            ckfree((char *)segments);
            ckfree((char *)bins);
            if (initial) ckfree((char *)initial);
            return TCL_ERROR;
        }
        segment_t *segment = &segments[index];
        segment->count = fields[0];
        segment->on = fields[1];
        segment->off = fields[2];
        segment->stress = fields[3];
        segment->scale_c = fields[4];
        segment->scale_e = fields[5];
        ckfree((char *)fields);
        if (segment->count < 1 || segment->count != floor(segment->count)
            || segment->on < 0 || segment->off < 0
            || segment->stress < 0 || segment->stress > 1
            || !(segment->scale_c > 0) || !(segment->scale_e > 0)) {
            Tcl_SetObjResult(interp, Tcl_ObjPrintf(
                "segment %ld '%s': count must be a whole number of at least 1, times not negative,"
                " stress within 0 to 1 and scales positive",
                (long)index, Tcl_GetString(segment_objs[index])));
            ckfree((char *)segments);
            ckfree((char *)bins);
            if (initial) ckfree((char *)initial);
            return TCL_ERROR;
        }
    }

    double *occupancy = (double *)ckalloc(sizeof(double) * (count > 0 ? count : 1));
    for (int bin = 0; bin < count; bin++) {
        occupancy[bin] = initial ? initial[bin] : 0.0;
    }
    double *moments = (double *)ckalloc(sizeof(double) * PEAK_SAMPLES);
    double *at_end = (double *)ckalloc(sizeof(double) * PEAK_SAMPLES);
    double *at_start = (double *)ckalloc(sizeof(double) * PEAK_SAMPLES);

    double peak = 0.0;
    for (int bin = 0; bin < count; bin++) {
        peak += bins[3 * bin + 2] * occupancy[bin];
    }
    double *decay_on = (double *)ckalloc(sizeof(double) * (count > 0 ? count : 1));
    double *rise_on = (double *)ckalloc(sizeof(double) * (count > 0 ? count : 1));
    double *decay_off = (double *)ckalloc(sizeof(double) * (count > 0 ? count : 1));
    double *loss = (double *)ckalloc(sizeof(double) * (count > 0 ? count : 1));
    double *before = (double *)ckalloc(sizeof(double) * (count > 0 ? count : 1));
    for (Tcl_Size index = 0; index < segment_count; index++) {
        segment_t *segment = &segments[index];
        double s = segment->stress;

        /* one period per bin: powered, then relaxing */
        for (int bin = 0; bin < count; bin++) {
            double tau_c = bins[3 * bin] * segment->scale_c;
            double tau_e = bins[3 * bin + 1] * segment->scale_e;
            double rate = s / tau_c + (1.0 - s) / tau_e;
            double limit = s / (tau_c * rate);
            decay_on[bin] = exp(-rate * segment->on);
            rise_on[bin] = -limit * expm1(-rate * segment->on);
            decay_off[bin] = exp(-segment->off / tau_e);
            loss[bin] = rate * segment->on + segment->off / tau_e;
        }

        /* When every bin starts on the same side of its fixed point, each
         * moves monotonically towards it, and so does the weighted sum:
         * only the first and last powered intervals can hold the peak. */
        int below = 0, above = 0;
        for (int bin = 0; bin < count && segment->on > 0; bin++) {
            if (bins[3 * bin + 2] == 0.0 || loss[bin] == 0.0) {
                continue;
            }
            double fixed = decay_off[bin] * rise_on[bin] / -expm1(-loss[bin]);
            if (occupancy[bin] < fixed) below = 1;
            if (occupancy[bin] > fixed) above = 1;
        }

        /* weighted occupancy at the start and end of powered interval n;
         * when every interval is judged, the period's map is applied in
         * turn, otherwise its closed form at the chosen n */
        int total = 0;
        if (segment->on > 0 && below && above) {
            total = peak_moments(segment->count, moments);
        } else if (segment->on > 0) {
            moments[total++] = 1.0;
            if (segment->count > 1) {
                moments[total++] = segment->count;
            }
        }
        if (total == (int)segment->count && (below && above)) {
            memcpy(before, occupancy, sizeof(double) * count);
            for (int sample = 0; sample < total; sample++) {
                double sum_start[4] = {0, 0, 0, 0}, sum_end[4] = {0, 0, 0, 0};
                for (int bin = 0; bin < count; bin++) {
                    double weight = bins[3 * bin + 2];
                    double after = decay_on[bin] * before[bin] + rise_on[bin];
                    sum_start[bin & 3] += weight * before[bin];
                    sum_end[bin & 3] += weight * after;
                    before[bin] = decay_off[bin] * after;
                }
                at_start[sample] = sum_start[0] + sum_start[1] + sum_start[2] + sum_start[3];
                at_end[sample] = sum_end[0] + sum_end[1] + sum_end[2] + sum_end[3];
            }
        } else {
            for (int sample = 0; sample < total; sample++) {
                double sum_start = 0.0, sum_end = 0.0;
                for (int bin = 0; bin < count; bin++) {
                    double weight = bins[3 * bin + 2];
                    double value = occupancy[bin];
                    if (loss[bin] > 0.0) {
                        double fixed = decay_off[bin] * rise_on[bin] / -expm1(-loss[bin]);
                        value = fixed + (value - fixed) * exp(-(moments[sample] - 1.0) * loss[bin]);
                    }
                    sum_start += weight * value;
                    sum_end += weight * (decay_on[bin] * value + rise_on[bin]);
                }
                at_start[sample] = sum_start;
                at_end[sample] = sum_end;
            }
        }
        for (int sample = 0; sample < total; sample++) {
            if (at_start[sample] > peak) peak = at_start[sample];
            if (at_end[sample] > peak) peak = at_end[sample];
        }

        /* whole segment in one step */
        for (int bin = 0; bin < count; bin++) {
            if (loss[bin] > 0.0) {
                double fixed = decay_off[bin] * rise_on[bin] / -expm1(-loss[bin]);
                occupancy[bin] = fixed + (occupancy[bin] - fixed) * exp(-segment->count * loss[bin]);
            }
        }
    }
    ckfree((char *)before);
    ckfree((char *)loss);
    ckfree((char *)decay_off);
    ckfree((char *)rise_on);
    ckfree((char *)decay_on);

    double end = 0.0;
    for (int bin = 0; bin < count; bin++) {
        end += bins[3 * bin + 2] * occupancy[bin];
    }
    Tcl_Obj *result = Tcl_NewListObj(0, NULL);
    Tcl_ListObjAppendElement(NULL, result, Tcl_NewStringObj("peak", -1));
    Tcl_ListObjAppendElement(NULL, result, Tcl_NewDoubleObj(peak));
    Tcl_ListObjAppendElement(NULL, result, Tcl_NewStringObj("end", -1));
    Tcl_ListObjAppendElement(NULL, result, Tcl_NewDoubleObj(end));
    Tcl_ListObjAppendElement(NULL, result, Tcl_NewStringObj("occupancy", -1));
    Tcl_ListObjAppendElement(NULL, result, number_list(occupancy, count));
    Tcl_SetObjResult(interp, result);

    ckfree((char *)at_start);
    ckfree((char *)at_end);
    ckfree((char *)moments);
    ckfree((char *)occupancy);
    ckfree((char *)segments);
    ckfree((char *)bins);
    if (initial) ckfree((char *)initial);
    return TCL_OK;
}

/* ---------------------------------------------------------------------------
 * Package
 * ------------------------------------------------------------------------- */

int Wearchar_cet_Init(Tcl_Interp *interp)
{
    if (Tcl_InitStubs(interp, "8.6", 0) == NULL) {
        return TCL_ERROR;
    }
    Tcl_CreateObjCommand(interp, "::wearchar::cet::splitmix64", SplitmixCmd, NULL, NULL);
    Tcl_CreateObjCommand(interp, "::wearchar::cet::generate", TrapsCmd, NULL, NULL);
    Tcl_CreateObjCommand(interp, "::wearchar::cet::bin", BinCmd, NULL, NULL);
    Tcl_CreateObjCommand(interp, "::wearchar::cet::smooth", SmoothCmd, NULL, NULL);
    Tcl_CreateObjCommand(interp, "::wearchar::cet::evolve", EvolveCmd, NULL, NULL);
    return Tcl_PkgProvide(interp, "wearchar_cet", "1.0");
}
