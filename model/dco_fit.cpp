#include "dco_fit.hpp"

#include "measure.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <set>
#include <sstream>
#include <tuple>

namespace fantail {

namespace {

using Key = std::tuple<int, int, int>;

class PointTable {
public:
    explicit PointTable(const std::vector<DcoPoint>& points) {
        for (const DcoPoint& point : points) {
            if (!table_.emplace(Key{point.coarse, point.fine, point.i1}, point.frequency).second)
                throw FitError("point coarse " + std::to_string(point.coarse) + " fine " +
                               std::to_string(point.fine) + " i1 " + std::to_string(point.i1) +
                               " given twice");
        }
    }

    bool has(int coarse, int fine, int i1) const { return table_.count(Key{coarse, fine, i1}) > 0; }

    double at(int coarse, int fine, int i1) const {
        auto found = table_.find(Key{coarse, fine, i1});
        if (found == table_.end())
            throw FitError("no point at coarse " + std::to_string(coarse) + " fine " +
                           std::to_string(fine) + " i1 " + std::to_string(i1));
        return found->second;
    }

    std::set<int> currents(int coarse) const {
        std::set<int> codes;
        for (const auto& [key, frequency] : table_)
            if (std::get<0>(key) == coarse) codes.insert(std::get<2>(key));
        return codes;
    }

    std::set<int> coarse_codes(int i1) const {
        std::set<int> codes;
        for (const auto& [key, frequency] : table_)
            if (std::get<2>(key) == i1) codes.insert(std::get<0>(key));
        return codes;
    }

    std::vector<std::pair<int, double>> fine_curve(int coarse, int i1) const {
        std::vector<std::pair<int, double>> curve;
        for (const auto& [key, frequency] : table_)
            if (std::get<0>(key) == coarse && std::get<2>(key) == i1)
                curve.emplace_back(std::get<1>(key), frequency);
        return curve;
    }

private:
    std::map<Key, double> table_;
};

int parse_code(const std::string& token, int top, const std::string& where) {
    double value;
    try {
        value = parse_number(token);
    } catch (const MeasureError& error) {
        throw FitError(where + ": " + error.what());
    }
    if (value != std::floor(value) || value < 0 || value > top)
        throw FitError(where + ": code '" + token + "' is not an integer from 0 to " + std::to_string(top));
    return static_cast<int>(value);
}

struct LineFit {
    double offset;
    double slope;
    double squares;
};

LineFit fit_line(const std::vector<double>& x, const std::vector<double>& y) {
    double n = static_cast<double>(x.size());
    double sx = 0, sy = 0, sxx = 0, sxy = 0;
    for (std::size_t i = 0; i < x.size(); ++i) {
        sx += x[i];
        sy += y[i];
        sxx += x[i] * x[i];
        sxy += x[i] * y[i];
    }
    double determinant = n * sxx - sx * sx;
    if (!(std::fabs(determinant) > 0)) throw FitError("points do not span a line");
    double slope = (n * sxy - sx * sy) / determinant;
    double offset = (sy - slope * sx) / n;
    double squares = 0;
    for (std::size_t i = 0; i < x.size(); ++i) {
        double error = y[i] - offset - slope * x[i];
        squares += error * error;
    }
    return {offset, slope, squares};
}

// frequency = a + K u / (1 - c u) over the fine codes at one coarse and I1 code
struct FineShape {
    double kdco;
    double curvature;
};

FineShape fit_fine_shape(const std::vector<std::pair<int, double>>& curve, int fine_ref) {
    std::vector<double> u, f;
    for (const auto& [fine, frequency] : curve) {
        u.push_back(fine - fine_ref);
        f.push_back(frequency);
    }
    auto squares_at = [&](double curvature) {
        std::vector<double> basis;
        for (double value : u) basis.push_back(value / (1.0 - curvature * value));
        return fit_line(basis, f);
    };

    double lower = -1.0 / (fine_ref + 1.0), upper = 1.0 / (fine_top - fine_ref + 1.0);
    const int points = 2000;
    double best = 0.0, best_squares = squares_at(0.0).squares;
    for (int i = 1; i < points; ++i) {
        double curvature = lower + (upper - lower) * i / points;
        double squares = squares_at(curvature).squares;
        if (squares < best_squares) {
            best = curvature;
            best_squares = squares;
        }
    }
    double step = (upper - lower) / points;
    double a = std::max(lower, best - step), b = std::min(upper, best + step);
    for (int iteration = 0; iteration < 80; ++iteration) {
        double m1 = a + (b - a) * 0.382, m2 = a + (b - a) * 0.618;
        if (squares_at(m1).squares < squares_at(m2).squares) b = m2; else a = m1;
    }
    double curvature = 0.5 * (a + b);
    return {squares_at(curvature).slope, curvature};
}

double log_slope(const std::vector<double>& ratios, const std::vector<double>& values, const char* what) {
    std::vector<double> x, y;
    for (std::size_t i = 0; i < ratios.size(); ++i) {
        if (!(values[i] * values[0] > 0))
            throw FitError(std::string(what) + " changes sign or is zero across the I1 codes");
        x.push_back(std::log(ratios[i]));
        y.push_back(std::log(std::fabs(values[i])));
    }
    return fit_line(x, y).slope;
}

}  // namespace

std::vector<DcoPoint> read_points(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw FitError("cannot open " + path);

    std::vector<DcoPoint> points;
    std::string line;
    std::size_t row = 0;
    while (std::getline(file, line)) {
        ++row;
        auto hash = line.find('#');
        if (hash != std::string::npos) line.erase(hash);
        std::istringstream stream(line);
        std::vector<std::string> tokens;
        for (std::string token; stream >> token;) tokens.push_back(token);
        if (tokens.empty()) continue;

        std::string where = path + ":" + std::to_string(row);
        if (tokens.size() != 4 && tokens.size() != 5)
            throw FitError(where + ": expected coarse fine i1 frequency_hz [time_s]");
        DcoPoint point{parse_code(tokens[0], coarse_top, where), parse_code(tokens[1], fine_top, where),
                       parse_code(tokens[2], 63, where), 0.0};
        try {
            point.frequency = parse_number(tokens[3]);
        } catch (const MeasureError& error) {
            throw FitError(where + ": " + error.what());
        }
        if (!(point.frequency > 0)) throw FitError(where + ": frequency must be positive");
        if (tokens.size() == 5) {
            try {
                point.time = parse_number(tokens[4]);
            } catch (const MeasureError& error) {
                throw FitError(where + ": " + error.what());
            }
            if (point.time < 0) throw FitError(where + ": time must not be negative");
        }
        points.push_back(point);
    }
    if (points.empty()) throw FitError(path + ": no points");
    return points;
}

std::vector<DcoPoint> remove_drift(const std::vector<DcoPoint>& points, std::map<int, double>& drift) {
    drift.clear();
    std::map<int, std::pair<const DcoPoint*, const DcoPoint*>> pairs;
    for (std::size_t i = 0; i < points.size(); ++i) {
        for (std::size_t j = i + 1; j < points.size(); ++j) {
            const DcoPoint &a = points[i], &b = points[j];
            if (a.coarse != b.coarse || a.fine != b.fine || a.i1 != b.i1) continue;
            if (std::isnan(a.time) || std::isnan(b.time) || a.time == b.time)
                throw FitError("point coarse " + std::to_string(a.coarse) + " fine " + std::to_string(a.fine) +
                               " i1 " + std::to_string(a.i1) + " repeated without two distinct times");
            if (pairs.count(a.i1)) throw FitError("more than one repeated point at I1 code " + std::to_string(a.i1));
            pairs[a.i1] = a.time < b.time ? std::make_pair(&a, &b) : std::make_pair(&b, &a);
        }
    }

    std::map<int, double> origin;
    for (const auto& [i1, pair] : pairs) {
        drift[i1] = (pair.second->frequency - pair.first->frequency) / (pair.second->time - pair.first->time);
        origin[i1] = pair.first->time;
    }
    std::vector<DcoPoint> corrected;
    for (const DcoPoint& point : points) {
        auto found = pairs.find(point.i1);
        if (found != pairs.end() && &point == found->second.second) continue;
        DcoPoint moved = point;
        if (found != pairs.end()) {
            if (std::isnan(point.time))
                throw FitError("a point at I1 code " + std::to_string(point.i1) + " has no time to correct");
            moved.frequency -= drift[point.i1] * (point.time - origin[point.i1]);
        }
        corrected.push_back(moved);
    }
    return corrected;
}

DcoFit fit_dco(const std::vector<DcoPoint>& raw_points, const FitReference& reference) {
    std::map<int, double> drift;
    std::vector<DcoPoint> points = remove_drift(raw_points, drift);
    PointTable table(points);
    const int c0 = reference.coarse, f0 = reference.fine, i0 = reference.i1;
    if (f0 <= 0 || f0 >= fine_top) throw FitError("reference fine code must lie inside the bank");
    auto ratio = [&](int i1) { return (i1 + reference.i1_offset) / (i0 + reference.i1_offset); };

    // fine curve at the reference code
    auto curve = table.fine_curve(c0, i0);
    if (curve.size() < 3) throw FitError("the reference coarse and I1 code need at least three fine codes");
    table.at(c0, 0, i0);
    table.at(c0, fine_top, i0);
    FineShape shape = fit_fine_shape(curve, f0);

    // range, gain and frequency at each I1 code
    DcoFit fit{};
    fit.drift = drift;
    std::vector<double> ratios, ranges, kdcos;
    bool every_kdco = true;
    for (int i1 : table.currents(c0)) {
        if (!table.has(c0, 0, i1) || !table.has(c0, fine_top, i1) || !table.has(c0, f0, i1)) continue;
        CurrentFigures figures{i1, table.at(c0, fine_top, i1) - table.at(c0, 0, i1), NAN, table.at(c0, f0, i1)};
        if (table.has(c0, kdco_low_code, i1) && table.has(c0, kdco_high_code, i1))
            figures.kdco = (table.at(c0, kdco_high_code, i1) - table.at(c0, kdco_low_code, i1)) /
                           (kdco_high_code - kdco_low_code);
        else
            every_kdco = false;
        fit.currents.push_back(figures);
        ratios.push_back(ratio(i1));
        ranges.push_back(figures.fine_range);
        kdcos.push_back(figures.kdco);
    }
    if (fit.currents.size() < 3)
        throw FitError("the I1 law needs fine codes 0, " + std::to_string(f0) + " and " + std::to_string(fine_top) +
                       " at three I1 codes");

    double exponent = log_slope(ratios, ranges, "fine range");
    fit.kdco_exponent = every_kdco ? log_slope(ratios, kdcos, "Kdco") : NAN;

    // shift at the reference fine code, a d + b d^2 with d the relative change of I1
    double reference_frequency = table.at(c0, f0, i0);
    double s22 = 0, s23 = 0, s24 = 0, s1 = 0, s2 = 0;
    for (const CurrentFigures& figures : fit.currents) {
        double d = ratio(figures.i1) - 1.0, shift = figures.frequency - reference_frequency;
        s22 += d * d;
        s23 += d * d * d;
        s24 += d * d * d * d;
        s1 += shift * d;
        s2 += shift * d * d;
    }
    double determinant = s22 * s24 - s23 * s23;
    if (!(std::fabs(determinant) > 1e-12 * s22 * s24))
        throw FitError("the I1 codes do not separate the linear and quadratic shift");
    double shift = (s1 * s24 - s2 * s23) / determinant;
    double shift_curve = (s22 * s2 - s23 * s1) / determinant;

    // coarse step and range slope from the coarse code farthest from the reference
    int other = -1;
    for (int coarse : table.coarse_codes(i0)) {
        if (coarse == c0 || !table.has(coarse, 0, i0) || !table.has(coarse, f0, i0) ||
            !table.has(coarse, fine_top, i0))
            continue;
        if (other < 0 || std::abs(coarse - c0) > std::abs(other - c0)) other = coarse;
    }
    if (other < 0)
        throw FitError("no second coarse code with fine codes 0, reference and " + std::to_string(fine_top));
    double other_frequency = table.at(other, f0, i0);
    double squared = reference_frequency / other_frequency;
    double coarse_step = reference_frequency * (1.0 - squared * squared) / (2.0 * (other - c0));
    double reference_range = table.at(c0, fine_top, i0) - table.at(c0, 0, i0);
    double other_range = table.at(other, fine_top, i0) - table.at(other, 0, i0);
    double range_slope = (other_range / reference_range - 1.0) / (other - c0);

    fit.settings = {reference_frequency, static_cast<double>(c0), static_cast<double>(f0),
                    static_cast<double>(i0), reference.i1_offset, coarse_step, shape.kdco,
                    reference_range, exponent, shift, shift_curve, range_slope};
    fit.curvature = shape.curvature;

    try {
        DcoLaw law(fit.settings);
        fit.residual = 0.0;
        for (const DcoPoint& point : points)
            fit.residual = std::max(fit.residual,
                                    std::fabs(law.frequency(point.coarse, point.fine, point.i1) - point.frequency));
    } catch (const std::invalid_argument& error) {
        throw FitError(std::string("fitted law is not valid: ") + error.what());
    }
    return fit;
}

BandOverlap band_overlap(const std::vector<DcoPoint>& raw_points, int coarse, double target) {
    if (coarse < 1 || coarse >= coarse_top) throw FitError("band " + std::to_string(coarse) + " has no two neighbours");
    std::map<int, double> drift;
    std::vector<DcoPoint> points = remove_drift(raw_points, drift);
    PointTable table(points);
    std::set<int> currents;
    for (const DcoPoint& point : points) currents.insert(point.i1);
    if (currents.size() != 1) throw FitError("band overlap needs runs at exactly one I1 code");
    int i1 = *currents.begin();

    double bottom = table.at(coarse, 0, i1), top = table.at(coarse, fine_top, i1);
    double below = table.at(coarse - 1, fine_top, i1), above = table.at(coarse + 1, 0, i1);
    double range = top - bottom;
    if (!(range > 0)) throw FitError("band " + std::to_string(coarse) + " has no positive fine range");

    BandOverlap result{};
    result.fine_range = range;
    result.coarse_step = 0.5 * ((above - bottom) + (top - below));
    result.share = std::min(top - above, below - bottom) / range;
    result.holds = bottom <= target && target <= top;
    result.drift = drift.empty() ? 0.0 : drift.begin()->second;
    return result;
}

}  // namespace fantail
